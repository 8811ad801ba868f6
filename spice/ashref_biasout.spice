* ASHREF bias outputs

.subckt ashref_biasout VDD VSS EN VGP VCP IB0 IB1 IB2 IB3 IBUF

* copy of the core branch, M3 and M3C repeated for a 1:1 ratio
XMP VCOPY VGP VDD VDD sg13_lv_pmos w=20u l=1u
XMPC NREF VCP VCOPY VDD sg13_lv_pmos w=20u l=1u

* reference diode for the sinks, long channel for output resistance and matching
* It is 10% wider than a sink, because each sink's drain sits about 0.25 V above the diode's
* and channel-length modulation adds about 6%, and the core branch carries 5.14 uA.
XMN NREF NREF VSS VSS sg13_lv_nmos w=4.4u l=4u

* four sinks, each a copy of the diode
XMS0 IB0 NREF VSS VSS sg13_lv_nmos w=4u l=4u
XMS1 IB1 NREF VSS VSS sg13_lv_nmos w=4u l=4u
XMS2 IB2 NREF VSS VSS sg13_lv_nmos w=4u l=4u
XMS3 IB3 NREF VSS VSS sg13_lv_nmos w=4u l=4u

* buffer bias, 2/5 of the core branch sourced into the buffer's diode
XMB BCOPY VGP VDD VDD sg13_lv_pmos w=8u l=1u
XMBC IBUF VCP BCOPY VDD sg13_lv_pmos w=8u l=1u

* enable complement
XMINP enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMINN enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* sinks off while disabled, short channel to stay off at 85 C
XMOFF NREF enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* estimated wire loads
CWREF NREF VSS 20f
.ends ashref_biasout
