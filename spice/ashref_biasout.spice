* ASHREF bias outputs

* IREF is the core's copy of its branch current; ENI is EN through two inverters, for the
* core's and the buffer's power-down gates.
.subckt ashref_biasout VDD VSS EN IREF IB0 IB1 IB2 IB3 ENI

* reference diode and four 1:1 sinks, each as the two 1 um fingers 8 um long that are drawn
* The long, narrow fingers put the diode's V_GS near 0.55 V, close to the sinks' drains, so a
* 1:1 copy is only about 1.3% high from channel-length modulation and needs no extra finger.
* Row as drawn: dummy, IB0 IB1 IB2 IB3, the diode twice, IB3 IB2 IB1 IB0, dummy.
XMNA IREF IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMNB IREF IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMS0A IB0 IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMS0B IB0 IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMS1A IB1 IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMS1B IB1 IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMS2A IB2 IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMS2B IB2 IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMS3A IB3 IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMS3B IB3 IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1

* dummies at the ends of the sink row
XMDL VSS VSS VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMDR VSS VSS VSS VSS sg13_lv_nmos w=1u l=8u ng=1

* EN inverter pair, each of the kit's inv_1 sizes, so the IP switches at the standard cells'
* input levels rather than at the thresholds of the core's and the buffer's switches
XMINP enb EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMINN enb EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMBUFP ENI enb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMBUFN ENI enb VSS VSS sg13_lv_nmos w=0.74u l=0.13u

* sinks off while disabled, short channel to stay off at 85 C
XMOFF IREF enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* EN pull-down, four 10 um gates of 0.15 um in series, gate on VDD
* It holds an undriven EN at VSS from power-up, so the IP stays off, and sits beside the EN port.
* With EN high it draws 0.61, 0.48 and 0.69 uA at typical, slow and fast, and with EN low its
* gates leak 5.5, 0.5 and 48 nA. A longer stack draws less, but its larger gate couples the
* supply ramp into EN and half-enables the IP on the way up.
XMPD1 EN VDD pd1 VSS sg13_lv_nmos w=0.15u l=10u
XMPD2 pd1 VDD pd2 VSS sg13_lv_nmos w=0.15u l=10u
XMPD3 pd2 VDD pd3 VSS sg13_lv_nmos w=0.15u l=10u
XMPD4 pd3 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u

.ends ashref_biasout
