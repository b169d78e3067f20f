* DABIF power-down current
.include ../circuit/dabif_logic.sp
.include ../circuit/dabif_modulator.sp

.param fs=8e6 period={1/fs}
.csparam supply={vdd}

* Supply and inputs ramped from zero, so the operating point is the unpowered one
.include supply_ramp.sp

* Clock keeps running in power-down
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 100

* Enable held low through the 100 Ohm of a driving gate
ren 0 en 100

* IF input biased at its common mode, through 1 kOhm on each leg
vif if_source 0 pwl(0 0 100n {vdd/2})
rinp if_source inp 1k
rinn if_source inn 1k

* Trim code 0 through 100 Ohm
rtrim0 0 trim0 100
rtrim1 0 trim1 100
rtrim2 0 trim2 100
rtrim3 0 trim3 100

xdut vdd 0 clk en inp inn trim0 trim1 trim2 trim3 bit valid dabif_modulator
cbit bit 0 10f
cvalid valid 0 10f

.save i(vdd) i(vif)
.tran 1n 4u 0 5n
.control
run
meas tran idd_avg avg i(vdd) from=2u to=4u
meas tran iif_avg avg i(vif) from=2u to=4u
let idd_ua = -idd_avg * 1e6
let if_input_na = abs(iif_avg) * 1e9
print idd_ua if_input_na
.endc
.end
