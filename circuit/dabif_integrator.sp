* DABIF active-RC integrator

.include dabif_ota.sp

.subckt dabif_integrator vdd vss sump sumn outp outn vcm ibias en rst therm0 therm1 therm2 therm3
+ therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14

* Amplifier, inverting from each summing node to the output on its side
xota vdd vss sumn sump outp outn vcm ibias en dabif_ota

* Integration capacitors
xcapp sump outp rst vss therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 dabif_capbank
xcapn sumn outn rst vss therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 dabif_capbank

.ends dabif_integrator
