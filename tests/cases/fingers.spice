* three fingers of one device, one drawn the other way round, and a neighbour
.subckt pair a b g s vss
X0 a g s vss sg13_lv_nmos ad=3.4p pd=20.68u as=2.1p ps=10.4u w=10u l=1u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=2.1p pd=10.4u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X2 a g s vss sg13_lv_nmos ad=3.4p pd=20.68u as=2.1p ps=10.4u w=10u l=1u pre_layout=0
X3 b g s vss sg13_lv_nmos ad=3.4p pd=20.68u as=2.1p ps=10.4u w=10u l=1u pre_layout=0
X4 a s cap_cmim l=5u w=5u
Cw0 a b 1.5e-16
.ends pair
