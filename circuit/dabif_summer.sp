* DABIF feedforward summer

.subckt dabif_summer x1p x1n x2p x2n tapp tapn sump sumn vss

* Weights from the coefficient solve with the node time constant of 16.3 ns that
* the summer bench measured at tt (make coefficients).
* Each branch is one rppd bar of minimum width, to keep the node small, at about 258 Ohm per square.

* First integrator, c1
xr1p x1p sump vss rppd w=0.5u l=1016.9u b=0 ps=0.18u  $ 519.7 kOhm
xr1n x1n sumn vss rppd w=0.5u l=1016.9u b=0 ps=0.18u

* Second integrator, c2 is negative so the pair is crossed
xr2p x2n sump vss rppd w=0.5u l=587u b=0 ps=0.18u  $ 300 kOhm, the smallest load an OTA may see
xr2n x2p sumn vss rppd w=0.5u l=587u b=0 ps=0.18u

* Direct path from the one-tenth tap, its 24.75 kOhm source already subtracted
xr0p tapn sump vss rppd w=0.5u l=534.1u b=0 ps=0.18u  $ 273.0 kOhm
xr0n tapp sumn vss rppd w=0.5u l=534.1u b=0 ps=0.18u

.ends dabif_summer
