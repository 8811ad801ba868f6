* ASHREF top cell

* whole IP with the buffer's inverting input brought out
.subckt ashref_open VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF INN IB0 IB1 IB2 IB3
Xcore VDD VSS ENI VGN IREF IBUF RB ashref_core
Xtrim RB VSS VDD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ ashref_trim
Xdecoder VDD VSS ENI TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ ashref_trimdec
Xbuffer VDD VSS ENI VGN INN VREF IBUF ashref_buffer
Xbias VDD VSS EN IREF IB0 IB1 IB2 IB3 ENI ashref_biasout

* estimated wire loads between blocks
Cwire_vgn VGN VSS 15f
Cwire_iref IREF VSS 20f
Cwire_rb RB VSS 10f
Cwire_ibuf IBUF VSS 10f
Cwire_vref VREF VSS 30f
.ends ashref_open

* unity-gain closure at the buffer
.subckt ashref VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF IB0 IB1 IB2 IB3
Xip VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF VREF IB0 IB1 IB2 IB3 ashref_open
.ends ashref
