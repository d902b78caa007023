* two fingers of one device, drain and source swapped in the second, and one of another width
.subckt cell a b c vss
X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0
X1 c b a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=1u l=0.13u pre_layout=0
X2 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 a vss cap_cmim l=5u w=5u
Cw0 a b 1.5e-15
.ends
