* leaf, extracted by Magic
.subckt leaf a b g vss vdd
X0 a g b vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.45u pre_layout=0
X2 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=0.4u pre_layout=0
X3 a b cap_cmim l=1.145u w=1.14u
X4 a b cap_cmim l=1.145u w=1.14u
X5 vss vss cap_cmim l=12.855u w=12.86u
Cw0 a b 1e-16
.ends leaf
