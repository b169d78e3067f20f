* DABIF feedforward summer

.subckt dabif_summer x1p x1n x2p x2n tapp tapn sump sumn vss

* Weights from the coefficient solve for the four-pole target with a 38 ns
* node pole (make coefficients). Each branch is one rppd bar of minimum width.

* First integrator, c1
xr1p x1p sump vss rppd w=0.5u l=823.7u b=0 ps=0.18u  $ 423 kOhm
xr1n x1n sumn vss rppd w=0.5u l=823.7u b=0 ps=0.18u

* Second integrator, c2 is negative so the pair is crossed
xr2p x2n sump vss rppd w=0.5u l=583.6u b=0 ps=0.18u  $ 300 kOhm, the larger weight sits at the load floor
xr2n x2p sumn vss rppd w=0.5u l=583.6u b=0 ps=0.18u

* Direct path from the one-tenth tap, its 4.5 kOhm source already subtracted
xr0p tapn sump vss rppd w=0.5u l=525.6u b=0 ps=0.18u  $ 270 kOhm
xr0n tapp sumn vss rppd w=0.5u l=525.6u b=0 ps=0.18u

* Node pole
xcnode sump sumn cap_cmim w=8.6u l=8.6u  $ 113 fF across the nodes, sets the fourth pole near 38 ns with the bars and comparator
.ends dabif_summer
