* pair, four lv fingers drawn both ways round and two hv fingers
.subckt pair drain gate vss
X0 drain gate vss vss sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=5u l=0.13u pre_layout=0
X1 vss gate drain vss sg13_lv_nmos ad=3p pd=6u as=1p ps=2u w=5u l=0.13u pre_layout=0
X2 drain gate vss vss sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=5u l=0.13u pre_layout=0
X3 vss gate drain vss sg13_lv_nmos ad=3p pd=6u as=1p ps=2u w=5u l=0.13u pre_layout=0
X4 top bias drain vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.45u pre_layout=0
X5 drain bias top vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.45u pre_layout=0
X6 top vss cap_cmim l=7u w=7u
C0 drain vss 2.5f
.ends
