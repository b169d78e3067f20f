* DABIF CMFB loop gain inside the loaded resonator
.include ../circuit/dabif_resonator.sp

* Integrator with its CMFB loop opened between the sense node and the gate.
* It repeats dabif_integrator with the core in place of the joining parent.
.subckt integrator_open vdd vss sump sumn outp outn vcm ibias en rst cms cmg therm0 therm1 therm2
+ therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
xota vdd vss sumn sump outp outn vcm ibias en cms cmg dabif_ota_core
xcapp sump outp rst vss therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 dabif_capbank
xcapn sumn outn rst vss therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 dabif_capbank
.ends integrator_open

* Resonator wired as dabif_resonator, both CMFB loops brought out
.subckt resonator_open vdd vss sum1p sum1n x1p x1n x2p x2n inp inn vcm ib1 ib2 en rst cms1 cmg1 cms2 cmg2
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
xint1 vdd vss sum1p sum1n x1p x1n vcm ib1 en rst cms1 cmg1 therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 integrator_open
xint2 vdd vss sum2p sum2n x2p x2n vcm ib2 en rst cms2 cmg2 therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 integrator_open
xrinp inp sum1n vss rppd w=0.5u l=615.4u b=0 ps=0.18u
xrinn inn sum1p vss rppd w=0.5u l=615.4u b=0 ps=0.18u
xr21p x2p sum1p vss rppd w=2u l=775.7u b=0 ps=0.18u
xr21n x2n sum1n vss rppd w=2u l=775.7u b=0 ps=0.18u
xr12p x1p sum2n vss rppd w=2u l=775.7u b=0 ps=0.18u
xr12n x1n sum2p vss rppd w=2u l=775.7u b=0 ps=0.18u
cws2p sum2p vss 10f
cws2n sum2n vss 10f
.ends resonator_open

vdd vdd 0 {vdd}

* Bias enabled, integrators out of reset, IF input at mid-rail through 1 kOhm
ven en_source 0 {vdd}
ren en_source en 1k
rrst 0 rst 1k
vin in_source 0 {vdd/2}
rinp in_source inp 1k
rinn in_source inn 1k

* DAC inputs at mid-rail, as in the notch bench
vmid mid 0 {vdd/2}
rmid_y mid y 1k
rmid_yb mid yb 1k
rmid_q mid q 1k
rmid_qb mid qb 1k

* Trim code 0, the smallest integration capacitance and so the lightest
* common-mode load, where the CMFB crossover is highest
vlow low 0 0
rtherm low therm 1k

* Two resonators, the first with its first integrator's loop opened and the
* second with its second integrator's.
* Each loop is broken by a series source at the error amplifier's gate, which
* keeps the DC operating point and sees a pure gate load.
xbiasa vdd 0 en ib1a ib2a vcma readya dabif_bias
xresa vdd 0 sum1pa sum1na x1pa x1na x2pa x2na inp inn vcma ib1a ib2a en rst cmsa cmga joina joina
+ therm therm therm therm therm therm therm therm therm therm therm therm therm therm therm resonator_open
xsuma x1pa x1na x2pa x2na tappa tapna sumpa sumna 0 dabif_summer
xdaca vdd 0 en y yb q qb sum1pa sum1na tappa tapna dabif_dac
vinja cmga cmsa dc 0 ac 1

xbiasb vdd 0 en ib1b ib2b vcmb readyb dabif_bias
xresb vdd 0 sum1pb sum1nb x1pb x1nb x2pb x2nb inp inn vcmb ib1b ib2b en rst joinb joinb cmsb cmgb
+ therm therm therm therm therm therm therm therm therm therm therm therm therm therm therm resonator_open
xsumb x1pb x1nb x2pb x2nb tappb tapnb sumpb sumnb 0 dabif_summer
xdacb vdd 0 en y yb q qb sum1pb sum1nb tappb tapnb dabif_dac
vinjb cmgb cmsb dc 0 ac 1

* Shunt every node with 1 TOhm, as in the notch bench, so that the operating
* point of the drawn OTA converges without the transient fallback
.option rshunt=1e12

.control
ac dec 40 10k 1g

* first integrator
let loop1 = -v(cmsa)/v(cmga)
let loop1_db = db(loop1)
let loop1_deg = 180/pi*cph(loop1)
meas ac crossing1 when loop1_db=0 fall=1
meas ac phase1 find loop1_deg when loop1_db=0 fall=1

* second integrator
let loop2 = -v(cmsb)/v(cmgb)
let loop2_db = db(loop2)
let loop2_deg = 180/pi*cph(loop2)
meas ac crossing2 when loop2_db=0 fall=1
meas ac phase2 find loop2_deg when loop2_db=0 fall=1

let int1_ugf_mhz = crossing1/1e6
let int2_ugf_mhz = crossing2/1e6
let int1_pm_deg = 180+phase1
let int2_pm_deg = 180+phase2
let pm_deg = min(int1_pm_deg, int2_pm_deg)
print int1_ugf_mhz int1_pm_deg int2_ugf_mhz int2_pm_deg pm_deg
.endc
.end
