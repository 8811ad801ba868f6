* ASHREF beta-multiplier core, as drawn

* unit NMOS, 17 gates of 0.19 um in series on one 1.1 um active strip
* 0.19 um gates put the zero-TC point of this narrow strip at 0.647 V (0.2 um gave 0.616 V),
* and 17 of them give each unit 3.6 um2 of gate. Each unit keeps its own inner nodes, as drawn.
.subckt ashref_unit D G S B
XM1 D G n1 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM2 n1 G n2 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM3 n2 G n3 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM4 n3 G n4 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM5 n4 G n5 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM6 n5 G n6 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM7 n6 G n7 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM8 n7 G n8 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM9 n8 G n9 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM10 n9 G n10 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM11 n10 G n11 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM12 n11 G n12 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM13 n12 G n13 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM14 n13 G n14 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM15 n14 G n15 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM16 n15 G n16 B sg13_lv_nmos w=1.1u l=0.19u ng=1
XM17 n16 G S B sg13_lv_nmos w=1.1u l=0.19u ng=1
.ends ashref_unit

* EN comes from the bias outputs' inverter pair, so it switches rail to rail at the kit's
* standard-cell levels. IREF and IBUF are the mirror's copies, into the sinks' diode and the buffer.
.subckt ashref_core VDD VSS EN VGN IREF IBUF RB

* M1, P = 2 units, diode-connected: 7.1 um2 of gate for matching
XM1_1 VGN VGN VSS VSS ashref_unit
XM1_2 VGN VGN VSS VSS ashref_unit

* M2, K * P = 16 units, K = 8 by unit count at one finger width
XM2_1 VGP VGN rtop VSS ashref_unit
XM2_2 VGP VGN rtop VSS ashref_unit
XM2_3 VGP VGN rtop VSS ashref_unit
XM2_4 VGP VGN rtop VSS ashref_unit
XM2_5 VGP VGN rtop VSS ashref_unit
XM2_6 VGP VGN rtop VSS ashref_unit
XM2_7 VGP VGN rtop VSS ashref_unit
XM2_8 VGP VGN rtop VSS ashref_unit
XM2_9 VGP VGN rtop VSS ashref_unit
XM2_10 VGP VGN rtop VSS ashref_unit
XM2_11 VGP VGN rtop VSS ashref_unit
XM2_12 VGP VGN rtop VSS ashref_unit
XM2_13 VGP VGN rtop VSS ashref_unit
XM2_14 VGP VGN rtop VSS ashref_unit
XM2_15 VGP VGN rtop VSS ashref_unit
XM2_16 VGP VGN rtop VSS ashref_unit

* R0, four straight 19.5 um segments of 1 um rppd
* With the midscale ladder (43.7 um of the same rppd) it sets the zero-TC overdrive at 5.0 uA.
XR0_1 rtop r0_1 VSS rppd w=1u l=19.5u
XR0_2 r0_1 r0_2 VSS rppd w=1u l=19.5u
XR0_3 r0_2 r0_3 VSS rppd w=1u l=19.5u
XR0_4 r0_3 RB VSS rppd w=1u l=19.5u

* PMOS mirror, four 4 um fingers 4 um long: 64 um2 each for low flicker noise, and a
* W/L of 4 whose V_SG leaves M4C its margin at the fast corner
XM3 cascode1 VGP VDD VDD sg13_lv_pmos w=16u l=4u ng=4
XM4 cascode2 VGP VDD VDD sg13_lv_pmos w=16u l=4u ng=4

* mirror cascodes, twenty 4 um fingers 0.5 um long, in weak inversion for a small V_SG
XM3C VGN VCP cascode1 VDD sg13_lv_pmos w=80u l=0.5u ng=20
XM4C VGP VCP cascode2 VDD sg13_lv_pmos w=80u l=0.5u ng=20

* copy for the sinks' diode, the fingers of M3 and M3C, interleaved with them in one row
XMP copy1 VGP VDD VDD sg13_lv_pmos w=16u l=4u ng=4
XMPC IREF VCP copy1 VDD sg13_lv_pmos w=80u l=0.5u ng=20

* copy for the buffer's bias, 2 of the 4 mirror fingers and 10 of the 20 cascode fingers
XMB copy2 VGP VDD VDD sg13_lv_pmos w=8u l=4u ng=2
XMBC IBUF VCP copy2 VDD sg13_lv_pmos w=40u l=0.5u ng=10

* cascode bias, one unit of M1 sinks half the branch current from the bias diode
XMCB_1 VCP VGN VSS VSS ashref_unit

* bias diode of the mirror's length, in moderate inversion at 2.4 times the mirror's current
* density. Its width shares the headroom between M3 and M4 at the cold corners and M4C at the
* hot ones, each about 34 mV above saturation at the codes that the trim search picks there.
XMPB VCP VCP VDD VDD sg13_lv_pmos w=3.3u l=4u ng=1

* dummy units at both ends of every row of the array, every terminal on VSS
XMD_1 VSS VSS VSS VSS ashref_unit
XMD_2 VSS VSS VSS VSS ashref_unit
XMD_3 VSS VSS VSS VSS ashref_unit
XMD_4 VSS VSS VSS VSS ashref_unit
XMD_5 VSS VSS VSS VSS ashref_unit
XMD_6 VSS VSS VSS VSS ashref_unit

* enable complement
XMINP enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMINN enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* start-up path into VGN
XMSUE sua enb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRSU sua sub VSS rppd w=1u l=20u
XMSU sub startgate VGN VSS sg13_lv_nmos w=0.3u l=0.13u

* start-up sense, one unit of M1 beside the cascode-bias copy
* It carries half of M1's current, so startgate falls once M1 carries about twice the pull-up's
* current, and its threshold follows M1's instead of that of one small device.
XMSENSE startgate VGN VSS VSS ashref_unit
XMSPULL startgate enb VDD VDD sg13_lv_pmos w=0.15u l=30u
XMSOFF startgate enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* power-down switches
XMDN VGN enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDP VGP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMDC VCP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

.ends ashref_core
