* DABIF wake-up from enable to data valid
.include ../circuit/dabif_logic_cosim.sp
.include ../circuit/dabif_modulator.sp

* benches/wake.tcl runs this deck with a 1 us ramp and no phases of en, and
* with a 10 us ramp and both phases
.param fs=8e6 period={1/fs}
.param ramp=10u ramp_case={100*period}
.param phases=1
.csparam half={vdd/2}
.csparam supply_95={0.95*vdd}
.csparam period={period}
.csparam ramp_case={ramp_case}
.csparam phases={phases}

* Ramp the supply from zero
* The ramp case runs first, from the unpowered state, and the two phases of en
* follow at full supply from ramp_case on, when the deck runs them.
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* Clock through 100 Ohm with 100 ps edges, rising at 62.5 ns + n * 125 ns
* Its swing follows the supply, as that of a clock buffer on the same rail.
vclk clk_unit 0 pulse(0 1 {period/2} 100p 100p {period/2-100p} {period})
bclk clk_source 0 v=v(vdd)*v(clk_unit)
rclk clk_source clk 100

* Enable tied to the supply through the ramp case, then twice at full supply
* The macro is powered down after the ramp case and between the two phases.
* The first phase starts just after a rising clock edge and the second just
* before one, so the second wake-up also shows that a re-enable starts from
* reset.
ven en_source 0 pwl(0 0 {ramp} {vdd} {ramp_case} {vdd} {ramp_case+0.1n} 0
+ {ramp_case+4.5*period+1n} 0 {ramp_case+4.5*period+1.1n} {vdd} {ramp_case+24.5*period} {vdd}
+ {ramp_case+24.5*period+0.1n} 0 {ramp_case+29.5*period-2n} 0 {ramp_case+29.5*period-1.9n} {vdd})
ren en_source en 100

* IF input at its common mode through 1 kOhm, following the supply
vif if_source 0 pwl(0 0 {ramp} {vdd/2})
rinp if_source inp 1k
rinn if_source inn 1k

* Mid trim code through 100 Ohm
vtrim_high trim_high 0 pwl(0 0 {ramp} {vdd})
rtrim0 trim_high trim0 100
rtrim1 trim_high trim1 100
rtrim2 trim_high trim2 100
rtrim3 0 trim3 100

xdut vdd 0 clk en inp inn trim0 trim1 trim2 trim3 bit valid dabif_modulator
cbit bit 0 10f
cvalid valid 0 10f

.save v(vdd) v(clk) v(en) v(valid) v(xdut.ready) v(xdut.int_rst) v(xdut.x1p) v(xdut.x1n)
+ @n.xdut.xbias.xo1.nsg13_lv_pmos[ids]
.tran 1n {ramp_case+52*period*phases} 0 20n
.control
run

* Each event time starts at a value that fails its figure, because a
* measure that misses its event keeps the value it had. A data valid found
* after its own case has ended is moved 1 s later for the same reason.
let off_ramp = $&ramp_case
let off_a = off_ramp + 24.5 * $&period
let end_at = off_ramp + 52 * $&period
let bias_current = @n.xdut.xbias.xo1.nsg13_lv_pmos[ids]

* Time the supply ramp to data valid
let supply_at = -1
let ready_ramp_at = 1
let valid_ramp_at = 1
meas tran supply_at when v(vdd)=$&supply_95 rise=1
meas tran ready_ramp_at when v(xdut.ready)=$&half rise=1
meas tran valid_ramp_at when v(valid)=$&half rise=1
let ready_ramp_at = ready_ramp_at + (ready_ramp_at gt off_ramp)
let valid_ramp_at = valid_ramp_at + (valid_ramp_at gt off_ramp)
let valid_ramp_us = (valid_ramp_at - supply_at) * 1e6
let ready_ramp_vdd = 0
let valid_ramp_vdd = 0
meas tran ready_ramp_vdd find v(vdd) at=ready_ramp_at
meas tran valid_ramp_vdd find v(vdd) at=valid_ramp_at

* The logic's delay from bias_ready to data valid, in clock periods
let ramp_delay_periods = (valid_ramp_at - ready_ramp_at) / $&period
print valid_ramp_us ready_ramp_vdd valid_ramp_vdd ramp_delay_periods

* Bias error when data valid rises, against the current settled before the
* power-down that ends the case
let settled_ramp = off_ramp - 0.3u
let bias_ramp_final = 1e-30
let bias_ramp_valid = 0
meas tran bias_ramp_final avg bias_current from=$&settled_ramp to=$&off_ramp
meas tran bias_ramp_valid find bias_current at=$&valid_ramp_at
let bias_ramp_error_pct = abs(bias_ramp_valid - bias_ramp_final) / (abs(bias_ramp_final) + 1e-30) * 100
print bias_ramp_error_pct

let phases_run = $&phases
if phases_run > 0

* Time each enable at full supply to its data valid
let en_a = -1
let en_b = -1
let valid_a_at = 1
let valid_b_at = 1
meas tran en_a when v(en)=$&half rise=1 td=$&off_ramp
meas tran en_b when v(en)=$&half rise=2 td=$&off_ramp
meas tran valid_a_at when v(valid)=$&half rise=1 td=$&en_a
meas tran valid_b_at when v(valid)=$&half rise=1 td=$&en_b
let valid_a_at = valid_a_at + (valid_a_at gt off_a)
let valid_after_us = (valid_a_at - en_a) * 1e6
let valid_before_us = (valid_b_at - en_b) * 1e6
print valid_after_us valid_before_us

* Time the clock to data valid on the edge that raises it, at full supply
* In co-simulation the gate netlist's flip-flop has no delay of its own (the
* kit's specify blocks are stripped), so the figure is that of the input
* bridge, d_cosim and the kit buffer that drives valid, measured pin to pin.
let launch_a = -1
let launch_b = -1
let search_a = valid_a_at - $&period
let search_b = valid_b_at - $&period
meas tran launch_a when v(clk)=$&half rise=1 td=$&search_a
meas tran launch_b when v(clk)=$&half rise=1 td=$&search_b
let valid_clock_after_ns = (valid_a_at - launch_a) * 1e9
let valid_clock_before_ns = (valid_b_at - launch_b) * 1e9
let valid_clock_ns = 0.5 * (valid_clock_after_ns + valid_clock_before_ns) + 0.5 * abs(valid_clock_after_ns - valid_clock_before_ns)
print valid_clock_after_ns valid_clock_before_ns valid_clock_ns

* Bias error when data valid rises, against the current settled before each
* power-down or the end
let settled_a = off_a - 0.3u
let settled_b = end_at - 0.3u
let bias_a_final = 1e-30
let bias_b_final = 1e-30
let bias_a_valid = 0
let bias_b_valid = 0
meas tran bias_a_final avg bias_current from=$&settled_a to=$&off_a
meas tran bias_b_final avg bias_current from=$&settled_b to=$&end_at
meas tran bias_a_valid find bias_current at=$&valid_a_at
meas tran bias_b_valid find bias_current at=$&valid_b_at
let bias_after_error_pct = abs(bias_a_valid - bias_a_final) / (abs(bias_a_final) + 1e-30) * 100
let bias_before_error_pct = abs(bias_b_valid - bias_b_final) / (abs(bias_b_final) + 1e-30) * 100
print bias_after_error_pct bias_before_error_pct

* First integrator held at zero during the first reset at full supply
let release = 1
meas tran release when v(xdut.int_rst)=$&half fall=1 td=$&en_a
let hold_from = en_a + 0.6u
let swing = abs(v(xdut.x1p) - v(xdut.x1n))
meas tran reset_swing max swing from=$&hold_from to=$&release
let int1_reset_mv = reset_swing * 1000
let release_us = (release - en_a) * 1e6
print int1_reset_mv release_us

* Write the phases of en for the datasheet's wake-up plot, on their own timeline
* The window opens one period after the power-down that ends the ramp case, once
* valid, the integrator reset and the bias have settled at their off levels.
let first = mean(time lt (off_ramp + $&period)) * length(time)
let last = length(time) - 1
let phase_time = time[first,last] - off_ramp
let en_wave = v(en)[first,last]
let valid_wave = v(valid)[first,last]
let reset_wave = v(xdut.int_rst)[first,last]
let bias_ua = bias_current[first,last] * 1e6
setscale phase_time
wrdata wake_waves.txt en_wave valid_wave reset_wave bias_ua
end
.endc
.end
