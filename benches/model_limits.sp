* DABIF output limit, DAC levels and direct-path step for the loop model
.include ../circuit/dabif_integrator.sp

* Trim code, replaced by the one that benches/model.tcl searches at 27 C
.param code=8

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vmid mid 0 {vdd/2}

* Enable after 100 ns through 1 kOhm, integrators out of reset.
* A transient starts the bias as the macro does, where an operating point can
* settle on the bias's zero-current state.
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
ren en_source en 1k
rrst 0 rst 1k

* Hold the DAC inputs at mid-rail, as in the notch rig
rmid_y mid ym 1k
rmid_yb mid ybm 1k
rmid_q mid qm 1k
rmid_qb mid qbm 1k

* Resonator copy C for the output limit.
* Integrator 2 takes a DC input in place of x1, so both integrators run into
* their limits.
xbias_c vdd 0 en ib1c ib2c vcmc ready_c dabif_bias
xint1c vdd 0 s1cp s1cn x1cp x1cn vcmc ib1c en rst therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_integrator
xint2c vdd 0 s2cp s2cn x2cp x2cn vcmc ib2c en rst therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_integrator
xrin_pc ifcp s1cn 0 rppd w=0.5u l=615.4u b=0 ps=0.18u
xrin_nc ifcn s1cp 0 rppd w=0.5u l=615.4u b=0 ps=0.18u
xr21_pc x2cp s1cp 0 rppd w=2u l=775.7u b=0 ps=0.18u
xr21_nc x2cn s1cn 0 rppd w=2u l=775.7u b=0 ps=0.18u
xr12_pc drivep s2cn 0 rppd w=2u l=775.7u b=0 ps=0.18u
xr12_nc driven s2cp 0 rppd w=2u l=775.7u b=0 ps=0.18u
xsummer_c x1cp x1cn x2cp x2cn tapcp tapcn sumcp sumcn 0 dabif_summer
xdac_c vdd 0 en ym ybm qm qbm s1cp s1cn tapcp tapcn dabif_dac
vdrive_p drivep 0 {0.75*vdd}
vdrive_n driven 0 {0.25*vdd}
rif_pc mid ifcp 1k
rif_nc mid ifcn 1k

* Summers with the direct path and the DAC held high (S3) and low (S4)
rx_quiet_p mid xqp 1k
rx_quiet_n mid xqn 1k
xsummer_s3 xqp xqn xqp xqn taps3p taps3n sums3p sums3n 0 dabif_summer
xdac_s3 vdd 0 en high low high low dacs3p dacs3n taps3p taps3n dabif_dac
xsummer_s4 xqp xqn xqp xqn taps4p taps4n sums4p sums4n 0 dabif_summer
xdac_s4 vdd 0 en low high low high dacs4p dacs4n taps4p taps4n dabif_dac
vvg_s3p dacs3p 0 {vdd/2}
vvg_s3n dacs3n 0 {vdd/2}
vvg_s4p dacs4p 0 {vdd/2}
vvg_s4n dacs4n 0 {vdd/2}

* Shunt every node with 1 TOhm, as in the notch rig. Without it the operating
* point of copy C stopped with "timestep too small" once the summer's bars
* were resized.
.option rshunt=1e12

.tran 10n 3u
.control
run
let x1 = v(x1cp) - v(x1cn)
let x2 = v(x2cp) - v(x2cn)
let step_high_v = v(sums3p) - v(sums3n)
let step_low_v = v(sums4p) - v(sums4n)
let dac_high_v = v(xdac_s3.dacp) - v(xdac_s3.dacn)
let dac_low_v = v(xdac_s4.dacp) - v(xdac_s4.dacn)
meas tran x1_limit find x1 at=3u
meas tran x2_limit find x2 at=3u
meas tran step_high find step_high_v at=3u
meas tran step_low find step_low_v at=3u
meas tran dac_high find dac_high_v at=3u
meas tran dac_low find dac_low_v at=3u
let limit_v = min(abs(x1_limit), abs(x2_limit))
let k0_v = (step_high - step_low) / 2
let dac_level_v = (dac_high - dac_low) / 2
print limit_v k0_v dac_level_v
.endc
.end
