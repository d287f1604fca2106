* replica, extracted by Magic
.subckt replica out_a vdd vss
X0 net_1_0_0 net_2_0_0 vss rppd l=1.33u w=2u b=0
X1 net_2_0_0 out_a vss rppd l=1.33u w=2u b=0
C0 net_1_0_0 net_2_0_0 5e-17
C1 net_1_0_0 net_2_0_0 2e-16
C2 net_2_0_0 out_a 5e-17
C3 net_1_0_0 vss 30a
C4 out_a vss 1.2f
.ends replica
