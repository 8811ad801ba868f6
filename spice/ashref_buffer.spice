* ASHREF unity-gain buffer

.subckt ashref_buffer VDD VSS EN INP INN OUT IBUF

* enable complement
* minimum inverter, static pin
XMinvn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter, static pin
XMinvp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* bias diode and mirrors
* unit of 2u/2u, saturated at 0.15 V with 2.6 times the bias
XMbias IBUF IBUF VSS VSS sg13_lv_nmos w=2u l=2u
* one unit for a tail equal to the bias
XMtail TAIL IBUF VSS VSS sg13_lv_nmos w=2u l=2u
* 13 units give about 37 uA, because this drain sits 0.3 V above the diode
XMsink OUT IBUF VSS VSS sg13_lv_nmos w=26u l=2u ng=13

* input filter
* The pair's gates couple the supply on STAGE1 and MIRROR back into the core's VGN near 1 MHz.
* The MIM takes that current at the gates, and 25 kOhm keeps it off VGN with a pole near 4 MHz,
* which the trim search's 1 us dwells still allow.
XRfil1 INP fil1 VSS rppd w=0.5u l=12u
* four equal segments
XRfil2 fil1 fil2 VSS rppd w=0.5u l=12u
XRfil3 fil2 fil3 VSS rppd w=0.5u l=12u
XRfil4 fil3 INPF VSS rppd w=0.5u l=12u
* 33 um square, 1.6 pF, bottom plate on VSS
XCfil INPF VSS cap_cmim w=33u l=33u

* input pair, weak inversion, each device split into two halves of its length
* 10 um2 each for a 1.7 mV offset sigma, 1 um long in all for gain
XMinn_low SPLITN INN TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=2
* upper half, cascode for the lower one
XMinn_high MIRROR INN SPLITN VSS sg13_lv_nmos w=10u l=0.5u ng=2
* same as its partner
XMinp_low SPLITP INPF TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=2
* same as its partner
XMinp_high STAGE1 INPF SPLITP VSS sg13_lv_nmos w=10u l=0.5u ng=2

* compensation buffer
* A common-gate device carries the capacitor's current into STAGE1. Its source sees nothing but
* its sink, so none of that current leaks to the mirror side, and the loop stays below unity past its crossing.
XMcomp STAGE1 INPF COMP VSS sg13_lv_nmos w=10u l=0.5u ng=2
* same on the mirror side, so the loads carry equal currents
XMcompn MIRROR INPF COMPN VSS sg13_lv_nmos w=10u l=0.5u ng=2

* compensation sinks, six stacks of three bias units each, about 1.9 times the bias
* Their mismatch enters STAGE1 unattenuated, so the stacks are long and share the diode's unit.
XMcsinkp1a COMP IBUF cp1a VSS sg13_lv_nmos w=2u l=2u
XMcsinkp1b cp1a IBUF cp1b VSS sg13_lv_nmos w=2u l=2u
XMcsinkp1c cp1b IBUF VSS VSS sg13_lv_nmos w=2u l=2u
XMcsinkp2a COMP IBUF cp2a VSS sg13_lv_nmos w=2u l=2u
XMcsinkp2b cp2a IBUF cp2b VSS sg13_lv_nmos w=2u l=2u
XMcsinkp2c cp2b IBUF VSS VSS sg13_lv_nmos w=2u l=2u
XMcsinkp3a COMP IBUF cp3a VSS sg13_lv_nmos w=2u l=2u
XMcsinkp3b cp3a IBUF cp3b VSS sg13_lv_nmos w=2u l=2u
XMcsinkp3c cp3b IBUF VSS VSS sg13_lv_nmos w=2u l=2u
XMcsinkp4a COMP IBUF cp4a VSS sg13_lv_nmos w=2u l=2u
XMcsinkp4b cp4a IBUF cp4b VSS sg13_lv_nmos w=2u l=2u
XMcsinkp4c cp4b IBUF VSS VSS sg13_lv_nmos w=2u l=2u
XMcsinkp5a COMP IBUF cp5a VSS sg13_lv_nmos w=2u l=2u
XMcsinkp5b cp5a IBUF cp5b VSS sg13_lv_nmos w=2u l=2u
XMcsinkp5c cp5b IBUF VSS VSS sg13_lv_nmos w=2u l=2u
XMcsinkp6a COMP IBUF cp6a VSS sg13_lv_nmos w=2u l=2u
XMcsinkp6b cp6a IBUF cp6b VSS sg13_lv_nmos w=2u l=2u
XMcsinkp6c cp6b IBUF VSS VSS sg13_lv_nmos w=2u l=2u
* same on the mirror side
XMcsinkn1a COMPN IBUF cn1a VSS sg13_lv_nmos w=2u l=2u
XMcsinkn1b cn1a IBUF cn1b VSS sg13_lv_nmos w=2u l=2u
XMcsinkn1c cn1b IBUF VSS VSS sg13_lv_nmos w=2u l=2u
XMcsinkn2a COMPN IBUF cn2a VSS sg13_lv_nmos w=2u l=2u
XMcsinkn2b cn2a IBUF cn2b VSS sg13_lv_nmos w=2u l=2u
XMcsinkn2c cn2b IBUF VSS VSS sg13_lv_nmos w=2u l=2u
XMcsinkn3a COMPN IBUF cn3a VSS sg13_lv_nmos w=2u l=2u
XMcsinkn3b cn3a IBUF cn3b VSS sg13_lv_nmos w=2u l=2u
XMcsinkn3c cn3b IBUF VSS VSS sg13_lv_nmos w=2u l=2u
XMcsinkn4a COMPN IBUF cn4a VSS sg13_lv_nmos w=2u l=2u
XMcsinkn4b cn4a IBUF cn4b VSS sg13_lv_nmos w=2u l=2u
XMcsinkn4c cn4b IBUF VSS VSS sg13_lv_nmos w=2u l=2u
XMcsinkn5a COMPN IBUF cn5a VSS sg13_lv_nmos w=2u l=2u
XMcsinkn5b cn5a IBUF cn5b VSS sg13_lv_nmos w=2u l=2u
XMcsinkn5c cn5b IBUF VSS VSS sg13_lv_nmos w=2u l=2u
XMcsinkn6a COMPN IBUF cn6a VSS sg13_lv_nmos w=2u l=2u
XMcsinkn6b cn6a IBUF cn6b VSS sg13_lv_nmos w=2u l=2u
XMcsinkn6c cn6b IBUF VSS VSS sg13_lv_nmos w=2u l=2u

* mirror load
* Eight 10 um fingers 4 um long at the current density of a 20 um, 2 um load. The area halves their
* mismatch, which the compensation branch's current would otherwise raise against the pair's g_m,
* and the aspect ratio keeps the drive's systematic offset, and with it the drift, as it was.
XMload1 MIRROR MIRROR VDD VDD sg13_lv_pmos w=80u l=4u ng=8
* same as its partner
XMload2 STAGE1 MIRROR VDD VDD sg13_lv_pmos w=80u l=4u ng=8

* second stage
* g_m near 0.7 mS
XMdrive OUT STAGE1 VDD VDD sg13_lv_pmos w=80u l=0.5u ng=8

* indirect compensation
* Returned to COMP, not to STAGE1, so the drive's gate follows VDD and not VREF above the loop's bandwidth.
* 55 um square, 4.5 pF, bottom plate on OUT
XCcomp COMP OUT cap_cmim w=55u l=55u

* power-down switches
* Minimum length keeps these off at 85 C, where the longer channels of this kit leak more.
* sinks the bias source while EN is low
XMoffbias IBUF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
* discharges 20 pF in well under 1 us
XMoffout OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
* holds the second stage off
XMoffgate STAGE1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* dummies, every terminal on VSS
* one at each end of the three rows of 2u/2u units
XMdummy_unit1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u
XMdummy_unit2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u
XMdummy_unit3 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u
XMdummy_unit4 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u
XMdummy_unit5 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u
XMdummy_unit6 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u
* at the ends of the pair and of the common-gate devices, one finger of the pair each
XMdummy_pair1 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u
XMdummy_pair2 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u
XMdummy_pair3 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u

.ends ashref_buffer
