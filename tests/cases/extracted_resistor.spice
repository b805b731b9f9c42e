* bias, extracted by Magic
.subckt bias a b vss
X0 a a vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=4u pre_layout=0
X1 a a vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=4u pre_layout=0
X2 vss b vss rppd l=69.5u w=1u b=0
X3 vss vss vss rppd l=69.5u w=1u b=0
Cw0 a b 1e-16
.ends bias
