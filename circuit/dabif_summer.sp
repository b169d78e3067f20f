* DABIF feedforward summer

.subckt dabif_summer x1p x1n x2p x2n tapp tapn sump sumn vss

* Weights from the coefficient solve with the measured node time constant.
* Each branch is one rppd bar of minimum width, to keep the node small, at about 258 Ohm per square.

* First integrator, c1
xr1p x1p sump vss rppd w=0.5u l=949u b=0 ps=0.18u  $ 485 kOhm
xr1n x1n sumn vss rppd w=0.5u l=949u b=0 ps=0.18u

* Second integrator, c2 is negative so the pair is crossed
xr2p x2n sump vss rppd w=0.5u l=587u b=0 ps=0.18u  $ 300 kOhm, the smallest load an OTA may see
xr2n x2p sumn vss rppd w=0.5u l=587u b=0 ps=0.18u

* Direct path from the one-tenth tap, its 24.75 kOhm source already subtracted
xr0p tapn sump vss rppd w=0.5u l=522u b=0 ps=0.18u  $ 266.8 kOhm
xr0n tapp sumn vss rppd w=0.5u l=522u b=0 ps=0.18u

.ends dabif_summer
