* ASHREF beta-multiplier core, as drawn

* unit NMOS, 17 gates of 0.2 um in series on one 1 um active strip
.subckt ashref_unit D G S B
XM1 D G n1 B sg13_lv_nmos w=1u l=0.2u ng=1
XM2 n1 G n2 B sg13_lv_nmos w=1u l=0.2u ng=1
XM3 n2 G n3 B sg13_lv_nmos w=1u l=0.2u ng=1
XM4 n3 G n4 B sg13_lv_nmos w=1u l=0.2u ng=1
XM5 n4 G n5 B sg13_lv_nmos w=1u l=0.2u ng=1
XM6 n5 G n6 B sg13_lv_nmos w=1u l=0.2u ng=1
XM7 n6 G n7 B sg13_lv_nmos w=1u l=0.2u ng=1
XM8 n7 G n8 B sg13_lv_nmos w=1u l=0.2u ng=1
XM9 n8 G n9 B sg13_lv_nmos w=1u l=0.2u ng=1
XM10 n9 G n10 B sg13_lv_nmos w=1u l=0.2u ng=1
XM11 n10 G n11 B sg13_lv_nmos w=1u l=0.2u ng=1
XM12 n11 G n12 B sg13_lv_nmos w=1u l=0.2u ng=1
XM13 n12 G n13 B sg13_lv_nmos w=1u l=0.2u ng=1
XM14 n13 G n14 B sg13_lv_nmos w=1u l=0.2u ng=1
XM15 n14 G n15 B sg13_lv_nmos w=1u l=0.2u ng=1
XM16 n15 G n16 B sg13_lv_nmos w=1u l=0.2u ng=1
XM17 n16 G S B sg13_lv_nmos w=1u l=0.2u ng=1
.ends ashref_unit

.subckt ashref_core VDD VSS EN VGN VGP VCP RB

* M1, P = 2 units, diode-connected
XU1_1 VGN VGN VSS VSS ashref_unit
XU1_2 VGN VGN VSS VSS ashref_unit

* M2, K * P = 16 units
XU2_1 VGP VGN rtop VSS ashref_unit
XU2_2 VGP VGN rtop VSS ashref_unit
XU2_3 VGP VGN rtop VSS ashref_unit
XU2_4 VGP VGN rtop VSS ashref_unit
XU2_5 VGP VGN rtop VSS ashref_unit
XU2_6 VGP VGN rtop VSS ashref_unit
XU2_7 VGP VGN rtop VSS ashref_unit
XU2_8 VGP VGN rtop VSS ashref_unit
XU2_9 VGP VGN rtop VSS ashref_unit
XU2_10 VGP VGN rtop VSS ashref_unit
XU2_11 VGP VGN rtop VSS ashref_unit
XU2_12 VGP VGN rtop VSS ashref_unit
XU2_13 VGP VGN rtop VSS ashref_unit
XU2_14 VGP VGN rtop VSS ashref_unit
XU2_15 VGP VGN rtop VSS ashref_unit
XU2_16 VGP VGN rtop VSS ashref_unit

* R0, four straight rppd segments of 24.5 um in series
XR0_1 rtop r0_1 VSS rppd w=1u l=24.5u
XR0_2 r0_1 r0_2 VSS rppd w=1u l=24.5u
XR0_3 r0_2 r0_3 VSS rppd w=1u l=24.5u
XR0_4 r0_3 RB VSS rppd w=1u l=24.5u

* PMOS mirror and its cascodes, four fingers of 10 um each
XM3 cascode1 VGP VDD VDD sg13_lv_pmos w=40u l=2u ng=4
XM4 cascode2 VGP VDD VDD sg13_lv_pmos w=40u l=2u ng=4
XM3C VGN VCP cascode1 VDD sg13_lv_pmos w=40u l=2u ng=4
XM4C VGP VCP cascode2 VDD sg13_lv_pmos w=40u l=2u ng=4

* dummy units at both ends of every row of the array, every terminal on VSS
XUD_1 VSS VSS VSS VSS ashref_unit
XUD_2 VSS VSS VSS VSS ashref_unit
XUD_3 VSS VSS VSS VSS ashref_unit
XUD_4 VSS VSS VSS VSS ashref_unit
XUD_5 VSS VSS VSS VSS ashref_unit
XUD_6 VSS VSS VSS VSS ashref_unit

* cascode bias, one unit into the bias diode
XUCB VCP VGN VSS VSS ashref_unit
XMPB VCP VCP VDD VDD sg13_lv_pmos w=2.6u l=4u

* enable complement
XMINP enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMINN enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* start-up path into VGN
XMSUE sua enb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRSU sua sub VSS rppd w=1u l=20u
XMSU sub startgate VGN VSS sg13_lv_nmos w=0.3u l=0.13u

* start-up sense
XMSENSE startgate VGN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMSPULL startgate enb VDD VDD sg13_lv_pmos w=0.15u l=30u
XMSOFF startgate enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* power-down switches
XMDN VGN enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDP VGP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMDC VCP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

.ends ashref_core
