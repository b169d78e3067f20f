* DABIF wake-up from enable to data valid
.include ../circuit/dabif_logic_cosim.sp
.include ../circuit/dabif_modulator.sp

.param fs=8e6 period={1/fs}
.csparam half={vdd/2}
.csparam period={period}

* Supply and inputs ramped from zero, so the operating point is the unpowered one
.include supply_ramp.sp

* Clock through 100 Ohm with 100 ps edges, rising at 62.5 ns + n * 125 ns
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 100

* Enable twice, once just after a rising clock edge and once just before one.
* The macro is powered down between the two, so the second wake-up also shows
* that a re-enable starts from reset.
ven en_source 0 pwl(0 0 {4.5*period+1n} 0 {4.5*period+1.1n} {vdd} {24.5*period} {vdd}
+ {24.5*period+0.1n} 0 {29.5*period-2n} 0 {29.5*period-1.9n} {vdd})
ren en_source en 100

* IF input at its common mode through 1 kOhm
vif if_source 0 pwl(0 0 100n {vdd/2})
rinp if_source inp 1k
rinn if_source inn 1k

* Mid trim code through 100 Ohm
vtrim_high trim_high 0 pwl(0 0 100n {vdd})
rtrim0 trim_high trim0 100
rtrim1 trim_high trim1 100
rtrim2 trim_high trim2 100
rtrim3 0 trim3 100

xdut vdd 0 clk en inp inn trim0 trim1 trim2 trim3 bit valid dabif_modulator
cbit bit 0 10f
cvalid valid 0 10f

.save v(en) v(valid) v(xdut.int_rst) v(xdut.x1p) v(xdut.x1n) @n.xdut.xbias.xo1.nsg13_lv_pmos[ids]
.tran 1n {52*period} 0 20n
.control
run

* Time each enable to its data valid
meas tran en_a when v(en)=$&half rise=1
meas tran valid_a_at when v(valid)=$&half rise=1
meas tran en_b when v(en)=$&half rise=2
meas tran valid_b_at when v(valid)=$&half rise=2
let valid_after_us = (valid_a_at - en_a) * 1e6
let valid_before_us = (valid_b_at - en_b) * 1e6
let valid_us = 0.5 * (valid_after_us + valid_before_us) + 0.5 * abs(valid_after_us - valid_before_us)
print valid_after_us valid_before_us valid_us

* Bias error when data valid rises, against the current settled before each power-down or the end
let off_at = 24.5 * $&period
let settled_a = off_at - 0.3u
let end_at = 52 * $&period
let settled_b = end_at - 0.3u
meas tran bias_a_final avg @n.xdut.xbias.xo1.nsg13_lv_pmos[ids] from=$&settled_a to=$&off_at
meas tran bias_b_final avg @n.xdut.xbias.xo1.nsg13_lv_pmos[ids] from=$&settled_b to=$&end_at
meas tran bias_a_valid find @n.xdut.xbias.xo1.nsg13_lv_pmos[ids] at=$&valid_a_at
meas tran bias_b_valid find @n.xdut.xbias.xo1.nsg13_lv_pmos[ids] at=$&valid_b_at
let error_a = abs(bias_a_valid - bias_a_final) / abs(bias_a_final) * 100
let error_b = abs(bias_b_valid - bias_b_final) / abs(bias_b_final) * 100
let bias_error_pct = 0.5 * (error_a + error_b) + 0.5 * abs(error_a - error_b)
print bias_error_pct

* First integrator held at zero during the first reset
meas tran release when v(xdut.int_rst)=$&half fall=1
let hold_from = en_a + 0.6u
let swing = abs(v(xdut.x1p) - v(xdut.x1n))
meas tran reset_swing max swing from=$&hold_from to=$&release
let int1_reset_mv = reset_swing * 1000
let release_us = (release - en_a) * 1e6
print int1_reset_mv release_us

* Write the waveforms for the datasheet's wake-up plot
let bias_ua = @n.xdut.xbias.xo1.nsg13_lv_pmos[ids] * 1e6
wrdata wake_waves.txt v(en) v(valid) v(xdut.int_rst) bias_ua
.endc
.end
