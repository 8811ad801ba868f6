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

* input pair, weak inversion, each device split into two halves of its length
* 10 um2 each for a 1.7 mV offset sigma, 1 um long in all for gain
XMinn_low SPLITN INN TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=2
* upper half, a common-gate stage for the current that enters SPLITN
XMinn_high MIRROR INN SPLITN VSS sg13_lv_nmos w=10u l=0.5u ng=2
* same as its partner
XMinp_low SPLITP INP TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=2
* carries the compensation current from SPLITP into STAGE1
XMinp_high STAGE1 INP SPLITP VSS sg13_lv_nmos w=10u l=0.5u ng=2

* upper-half bias, about 2 uA each
* More current through each upper half lowers the impedance of SPLITP, which keeps the loop's zero above its crossing.
* Its mismatch goes straight to the input, so it is long and in strong inversion. Only its match with its partner counts.
XMboostp SPLITP IBUF VSS VSS sg13_lv_nmos w=4u l=8u
* same on the mirror side, so the two loads carry equal currents
XMboostn SPLITN IBUF VSS VSS sg13_lv_nmos w=4u l=8u

* mirror load
* W/L of 10 for three times the current of the pair alone, which keeps the drain of the pair high at slow
XMload1 MIRROR MIRROR VDD VDD sg13_lv_pmos w=20u l=2u ng=2
* same as its partner
XMload2 STAGE1 MIRROR VDD VDD sg13_lv_pmos w=20u l=2u ng=2

* second stage
* current density of the mirror load, for low systematic offset, and g_m near 0.6 mS
XMdrive OUT STAGE1 VDD VDD sg13_lv_pmos w=80u l=0.5u ng=8

* indirect compensation
* Returned to SPLITP, not to STAGE1, so the drive's gate follows VDD and not VREF above the loop's bandwidth.
* 55 um square, 4.5 pF
XCcomp SPLITP OUT cap_cmim w=55u l=55u

* power-down switches
* Minimum length keeps these off at 85 C, where the longer channels of this kit leak more.
* sinks the bias source while EN is low
XMoffbias IBUF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
* discharges 20 pF in well under 1 us
XMoffout OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
* holds the second stage off
XMoffgate STAGE1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* estimated wire loads
Cwire_ibuf IBUF VSS 15f
Cwire_tail TAIL VSS 5f
Cwire_splitp SPLITP VSS 5f
Cwire_splitn SPLITN VSS 5f
Cwire_stage1 STAGE1 VSS 10f
Cwire_out OUT VSS 20f

.ends ashref_buffer
