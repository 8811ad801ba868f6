* extracted-style core: three R0 segments out of order and a start-up resistor
.subckt ashref_core VDD VSS EN VGN VGP VCP RB
X12 net_b RB VSS rppd l=19.5u w=1u b=0
X7 rtop net_a VSS rppd l=19.5u w=1u b=0
X9 sua sub VSS rppd l=20u w=1u b=0
X3 net_a net_b VSS rppd l=15u w=1u b=0
.ends ashref_core
