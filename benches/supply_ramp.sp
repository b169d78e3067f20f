* DABIF bench supply ramp

* Ramp the supply in 5 ns steps, which keep the solver's steps short while the
* devices turn on
vdd vdd 0 pwl(0n {0*vdd} 5n {0.05*vdd} 10n {0.1*vdd} 15n {0.15*vdd} 20n {0.2*vdd} 25n {0.25*vdd} 30n {0.3*vdd} 35n {0.35*vdd} 40n {0.4*vdd} 45n {0.45*vdd} 50n {0.5*vdd} 55n {0.55*vdd} 60n {0.6*vdd} 65n {0.65*vdd} 70n {0.7*vdd} 75n {0.75*vdd} 80n {0.8*vdd} 85n {0.85*vdd} 90n {0.9*vdd} 95n {0.95*vdd} 100n {1*vdd})
