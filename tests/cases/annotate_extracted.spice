* cell, extracted by Magic
.subckt cell a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=1u pre_layout=0
X1 a b vss vss sg13_lv_nmos w=1u l=1u pre_layout=0
X2 a net_1 vss rppd l=10u w=1u b=0
X3 net_1 b vss rppd l=10u w=1u b=0
X4 net_9 net_9 vss rppd l=10u w=1u b=0
Cw0 a b 1e-15
Cw1 net_1 vss 4e-15
Cw2 net_1 a 2e-15
Cw3 net_9 vss 3e-15
.ends
