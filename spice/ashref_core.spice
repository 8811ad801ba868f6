* ASHREF beta-multiplier core

.subckt ashref_core VDD VSS EN VGN VGP VCP RB

* unit NMOS M1, 17 gates in series, 2 um wide (2 units of 1 um)
* Gates are 0.2 um long because stacks of 0.13 um gates put the zero-TC point near 0.83 V.
* 17 gates give 6.8 um2 for matching and about 5 uA at the zero-TC overdrive.
XM1_1 VGN VGN m1_1 VSS sg13_lv_nmos w=2u l=0.2u
XM1_2 m1_1 VGN m1_2 VSS sg13_lv_nmos w=2u l=0.2u
XM1_3 m1_2 VGN m1_3 VSS sg13_lv_nmos w=2u l=0.2u
XM1_4 m1_3 VGN m1_4 VSS sg13_lv_nmos w=2u l=0.2u
XM1_5 m1_4 VGN m1_5 VSS sg13_lv_nmos w=2u l=0.2u
XM1_6 m1_5 VGN m1_6 VSS sg13_lv_nmos w=2u l=0.2u
XM1_7 m1_6 VGN m1_7 VSS sg13_lv_nmos w=2u l=0.2u
XM1_8 m1_7 VGN m1_8 VSS sg13_lv_nmos w=2u l=0.2u
XM1_9 m1_8 VGN m1_9 VSS sg13_lv_nmos w=2u l=0.2u
XM1_10 m1_9 VGN m1_10 VSS sg13_lv_nmos w=2u l=0.2u
XM1_11 m1_10 VGN m1_11 VSS sg13_lv_nmos w=2u l=0.2u
XM1_12 m1_11 VGN m1_12 VSS sg13_lv_nmos w=2u l=0.2u
XM1_13 m1_12 VGN m1_13 VSS sg13_lv_nmos w=2u l=0.2u
XM1_14 m1_13 VGN m1_14 VSS sg13_lv_nmos w=2u l=0.2u
XM1_15 m1_14 VGN m1_15 VSS sg13_lv_nmos w=2u l=0.2u
XM1_16 m1_15 VGN m1_16 VSS sg13_lv_nmos w=2u l=0.2u
XM1_17 m1_16 VGN VSS VSS sg13_lv_nmos w=2u l=0.2u

* M2, K = 8 units of M1 in parallel per gate position
XM2_1 VGP VGN m2_1 VSS sg13_lv_nmos w=16u l=0.2u
XM2_2 m2_1 VGN m2_2 VSS sg13_lv_nmos w=16u l=0.2u
XM2_3 m2_2 VGN m2_3 VSS sg13_lv_nmos w=16u l=0.2u
XM2_4 m2_3 VGN m2_4 VSS sg13_lv_nmos w=16u l=0.2u
XM2_5 m2_4 VGN m2_5 VSS sg13_lv_nmos w=16u l=0.2u
XM2_6 m2_5 VGN m2_6 VSS sg13_lv_nmos w=16u l=0.2u
XM2_7 m2_6 VGN m2_7 VSS sg13_lv_nmos w=16u l=0.2u
XM2_8 m2_7 VGN m2_8 VSS sg13_lv_nmos w=16u l=0.2u
XM2_9 m2_8 VGN m2_9 VSS sg13_lv_nmos w=16u l=0.2u
XM2_10 m2_9 VGN m2_10 VSS sg13_lv_nmos w=16u l=0.2u
XM2_11 m2_10 VGN m2_11 VSS sg13_lv_nmos w=16u l=0.2u
XM2_12 m2_11 VGN m2_12 VSS sg13_lv_nmos w=16u l=0.2u
XM2_13 m2_12 VGN m2_13 VSS sg13_lv_nmos w=16u l=0.2u
XM2_14 m2_13 VGN m2_14 VSS sg13_lv_nmos w=16u l=0.2u
XM2_15 m2_14 VGN m2_15 VSS sg13_lv_nmos w=16u l=0.2u
XM2_16 m2_15 VGN m2_16 VSS sg13_lv_nmos w=16u l=0.2u
XM2_17 m2_16 VGN rtop VSS sg13_lv_nmos w=16u l=0.2u

* R0, 98 um of 1 um rppd, with the trim ladder at midscale sets the zero-TC overdrive
XR0 rtop RB VSS rppd w=1u l=98u

* PMOS mirror, 20 um2 each for matching, moderate inversion for headroom
XM3 cascode1 VGP VDD VDD sg13_lv_pmos w=20u l=1u
XM4 cascode2 VGP VDD VDD sg13_lv_pmos w=20u l=1u

* mirror cascodes, same size so their V_GS tracks the bias diode
XM3C VGN VCP cascode1 VDD sg13_lv_pmos w=20u l=1u
XM4C VGP VCP cascode2 VDD sg13_lv_pmos w=20u l=1u

* cascode bias, half of M1 sinks 2.5 uA from the bias diode
XMCB_1 VCP VGN mcb_1 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_2 mcb_1 VGN mcb_2 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_3 mcb_2 VGN mcb_3 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_4 mcb_3 VGN mcb_4 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_5 mcb_4 VGN mcb_5 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_6 mcb_5 VGN mcb_6 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_7 mcb_6 VGN mcb_7 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_8 mcb_7 VGN mcb_8 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_9 mcb_8 VGN mcb_9 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_10 mcb_9 VGN mcb_10 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_11 mcb_10 VGN mcb_11 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_12 mcb_11 VGN mcb_12 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_13 mcb_12 VGN mcb_13 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_14 mcb_13 VGN mcb_14 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_15 mcb_14 VGN mcb_15 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_16 mcb_15 VGN mcb_16 VSS sg13_lv_nmos w=1u l=0.2u
XMCB_17 mcb_16 VGN VSS VSS sg13_lv_nmos w=1u l=0.2u

* bias diode, W/L = 0.65 puts M3 and M4 about 50 mV above saturation
XMPB VCP VCP VDD VDD sg13_lv_pmos w=2.6u l=4u

* enable complement, minimum inverter
XMINP enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMINN enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* start-up path into VGN, through 20 um of rppd to limit the kick
XMSUE sua enb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRSU sua sub VSS rppd w=1u l=20u
XMSU sub startgate VGN VSS sg13_lv_nmos w=0.3u l=0.13u

* start-up sense, pulls startgate low once VGN passes the NMOS threshold
* The pull-up is 30 um long so that it draws only about 0.2 uA while the core runs.
XMSENSE startgate VGN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMSPULL startgate enb VDD VDD sg13_lv_pmos w=0.15u l=30u
XMSOFF startgate enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* power-down switches, short channel to stay off at 85 C
XMDN VGN enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDP VGP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMDC VCP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* estimated wire loads
CWGN VGN VSS 15f
CWGP VGP VSS 10f
CWCP VCP VSS 10f

.ends ashref_core
