* core whose R0 chain forks at net_a
.subckt ashref_core VDD VSS EN VGN VGP VCP RB
X7 rtop net_a VSS rppd l=19.5u w=1u b=0
X3 net_a RB VSS rppd l=19.5u w=1u b=0
X4 net_a RB VSS rppd l=19.5u w=1u b=0
.ends ashref_core
