* DABIF wake-up from enable to data valid
.include ../circuit/dabif_modulator.sp

.param fs=8e6 period={1/fs}
.csparam half={vdd/2}
.csparam period={period}

vdd vdd 0 {vdd}

* Clock through 100 Ohm with 100 ps edges, rising at 62.5 ns + n * 125 ns
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 100

* Enable for two phases against the clock: just after a rising edge, and just before one
ven_after en_after_source 0 pwl(0 0 {4.5*period+1n} 0 {4.5*period+1.1n} {vdd})
ven_before en_before_source 0 pwl(0 0 {5.5*period-2n} 0 {5.5*period-1.9n} {vdd})
ren_after en_after_source en_after 1k
ren_before en_before_source en_before 1k

* IF input at its common mode through 1 kOhm
vif if_source 0 {vdd/2}
rinp_a if_source inp_a 1k
rinn_a if_source inn_a 1k
rinp_b if_source inp_b 1k
rinn_b if_source inn_b 1k

* Mid trim code through 1 kOhm
vtrim_high trim_high 0 {vdd}
rtrim0 trim_high trim0 1k
rtrim1 trim_high trim1 1k
rtrim2 trim_high trim2 1k
rtrim3 0 trim3 1k

xafter vdd 0 clk en_after inp_a inn_a trim0 trim1 trim2 trim3 bit_a valid_a dabif_modulator
xbefore vdd 0 clk en_before inp_b inn_b trim0 trim1 trim2 trim3 bit_b valid_b dabif_modulator
cbit_a bit_a 0 10f
cbit_b bit_b 0 10f
cvalid_a valid_a 0 10f
cvalid_b valid_b 0 10f

.save v(en_after) v(en_before) v(valid_a) v(valid_b) v(xafter.int_rst) v(xafter.x1p) v(xafter.x1n)
+ @n.xafter.xbias.xo1.nsg13_lv_pmos[ids] @n.xbefore.xbias.xo1.nsg13_lv_pmos[ids]
* Trapezoidal steps at the default tolerance, so the run fits its time budget
.option method=trap reltol=1e-3
.tran 1n 5u 0 20n
.control
run

* Time each enable to its data valid
meas tran en_a when v(en_after)=$&half rise=1
meas tran valid_a_at when v(valid_a)=$&half rise=1
meas tran en_b when v(en_before)=$&half rise=1
meas tran valid_b_at when v(valid_b)=$&half rise=1
let valid_after_us = (valid_a_at - en_a) * 1e6
let valid_before_us = (valid_b_at - en_b) * 1e6
let valid_us = 0.5 * (valid_after_us + valid_before_us) + 0.5 * abs(valid_after_us - valid_before_us)
print valid_after_us valid_before_us valid_us

* Bias error when data valid rises, against the settled current
meas tran bias_a_final avg @n.xafter.xbias.xo1.nsg13_lv_pmos[ids] from=4.5u to=5u
meas tran bias_b_final avg @n.xbefore.xbias.xo1.nsg13_lv_pmos[ids] from=4.5u to=5u
meas tran bias_a_valid find @n.xafter.xbias.xo1.nsg13_lv_pmos[ids] at=$&valid_a_at
meas tran bias_b_valid find @n.xbefore.xbias.xo1.nsg13_lv_pmos[ids] at=$&valid_b_at
let error_a = abs(bias_a_valid - bias_a_final) / abs(bias_a_final) * 100
let error_b = abs(bias_b_valid - bias_b_final) / abs(bias_b_final) * 100
let bias_error_pct = 0.5 * (error_a + error_b) + 0.5 * abs(error_a - error_b)
print bias_error_pct

* First integrator held at zero during reset
meas tran release when v(xafter.int_rst)=$&half fall=1
let hold_from = en_a + 0.6u
let swing = abs(v(xafter.x1p) - v(xafter.x1n))
meas tran reset_swing max swing from=$&hold_from to=$&release
let int1_reset_mv = reset_swing * 1000
let release_us = (release - en_a) * 1e6
print int1_reset_mv release_us
.endc
.end
