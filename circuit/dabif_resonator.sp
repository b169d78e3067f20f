* DABIF resonator

.include dabif_integrator.sp

.subckt dabif_resonator vdd vss sum1p sum1n x1p x1n x2p x2n inp inn vcm ib1 ib2 en rst therm0 therm1
+ therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14

* Integrators
xint1 vdd vss sum1p sum1n x1p x1n vcm ib1 en rst therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_integrator
xint2 vdd vss sum2p sum2n x2p x2n vcm ib2 en rst therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_integrator

* Input resistors, half of Rdac for 0.6 V differential full scale at 1.2 V
xrinp inp sum1n vss rppd w=0.5u l=615.4u b=0 ps=0.18u  $ 314.5 kOhm
xrinn inn sum1p vss rppd w=0.5u l=615.4u b=0 ps=0.18u

* Coupling resistors, at least 2 um wide because the corners do not model the width spread
xr21p x2p sum1p vss rppd w=2u l=775.7u b=0 ps=0.18u  $ 100 kOhm, notch at fs/8 with about 1.53 pF
xr21n x2n sum1n vss rppd w=2u l=775.7u b=0 ps=0.18u
xr12p x1p sum2n vss rppd w=2u l=775.7u b=0 ps=0.18u
xr12n x1n sum2p vss rppd w=2u l=775.7u b=0 ps=0.18u

* Estimated wire loads
cws2p sum2p vss 10f
cws2n sum2n vss 10f

.ends dabif_resonator
