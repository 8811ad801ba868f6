* three-segment ladder in the layout of ashref_trim
.subckt ashref_trim RB VSS VDD SEL0 SEL1 SEL2 SEL3
XR0 N1 N0 VSS rppd w=1u l=4.5u
XR1 N2 N1 VSS rppd w=1u l=3.0u
XR2 RB N2 VSS rppd w=1u l=2.25u
XMN0 N0 SEL0 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XMN3 RB SEL3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
.ends ashref_trim
