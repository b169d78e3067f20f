* a resistor drawn in three segments, a transistor and small couplings
.subckt wiring a b t g vss
X0 a n1 vss rppd l=0.1m w=0.5u
X1 n2 n1 vss rppd l=100u w=0.5u
X2 n2 b vss rppd l=200u w=0.5u
X5 t g vss vss sg13_lv_nmos w=1u l=1u
Cw0 n1 vss 4e-15
Cw1 n2 g 8e-15
Cw2 a b 5e-17
Cw3 a b 3e-17
Cw4 t g 4e-17
Cw5 g vss 2e-15
Cw6 t g 1e-15
Cw7 vss n2 1f
.ends wiring
