* ladder whose last segment is wider than the others
.subckt ashref_trim RB VSS VDD SEL0 SEL1 SEL2
XR0 N1 N0 VSS rppd w=1u l=4.5u
XR1 RB N1 VSS rppd w=2u l=3.0u
.ends ashref_trim
