* core with 2 diode units, 4 mirror units, a bias copy and a dummy
.subckt ashref_core VDD VSS EN VGN VGP VCP RB
XM1_1 VGN VGN VSS VSS ashref_unit
XM1_2 VGN VGN VSS VSS ashref_unit
XM2_1 VGP VGN rtop VSS ashref_unit
XM2_2 VGP VGN rtop VSS ashref_unit
XM2_3 VGP VGN rtop VSS ashref_unit
XM2_4 VGP VGN rtop VSS ashref_unit
XMCB_1 VCP VGN VSS VSS ashref_unit
XMD_1 VSS VSS VSS VSS ashref_unit
.ends ashref_core
