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

* estimated wire loads
CWREF NREF VSS 20f
.ends ashref_biasout
