* ASHREF bias outputs

.subckt ashref_biasout VDD VSS EN VGP VCP IB0 IB1 IB2 IB3 IBUF

* copy of the core branch, the fingers of M3 and M3C
XMP VCOPY VGP VDD VDD sg13_lv_pmos w=16u l=4u ng=4
XMPC NREF VCP VCOPY VDD sg13_lv_pmos w=80u l=0.5u ng=20

* reference diode, two 1 um fingers 8 um long
* The long, narrow fingers put its V_GS near 0.55 V, close to the sinks' drains, so a 1:1
* copy is only about 1.3% high from channel-length modulation and needs no extra finger.
XMN NREF NREF VSS VSS sg13_lv_nmos w=2u l=8u ng=2

* four sinks, 1:1 with the diode
XMS0 IB0 NREF VSS VSS sg13_lv_nmos w=2u l=8u ng=2
XMS1 IB1 NREF VSS VSS sg13_lv_nmos w=2u l=8u ng=2
XMS2 IB2 NREF VSS VSS sg13_lv_nmos w=2u l=8u ng=2
XMS3 IB3 NREF VSS VSS sg13_lv_nmos w=2u l=8u ng=2

* buffer bias, 2 of the 4 mirror fingers and 10 of the 20 cascode fingers
XMB BCOPY VGP VDD VDD sg13_lv_pmos w=8u l=4u ng=2
XMBC IBUF VCP BCOPY VDD sg13_lv_pmos w=40u l=0.5u ng=10

* enable complement
XMINP enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMINN enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* sinks off while disabled, short channel to stay off at 85 C
XMOFF NREF enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* EN pull-down, four 10 um gates of 0.15 um in series, gate on VDD
* It holds an undriven EN at VSS from power-up, so the IP stays off. It sits in this block because
* the block already takes EN and is not drawn yet, while the core's array is drawn and matched.
* With EN high it draws 0.61, 0.48 and 0.69 uA at typical, slow and fast, and with EN low its
* gates leak 5.5, 0.5 and 48 nA. A longer stack draws less, but its larger gate couples the
* supply ramp into EN and half-enables the IP on the way up.
XMPD1 EN VDD pd1 VSS sg13_lv_nmos w=0.15u l=10u
XMPD2 pd1 VDD pd2 VSS sg13_lv_nmos w=0.15u l=10u
XMPD3 pd2 VDD pd3 VSS sg13_lv_nmos w=0.15u l=10u
XMPD4 pd3 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u

* estimated wire loads
CWREF NREF VSS 20f
.ends ashref_biasout
