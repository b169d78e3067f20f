* DABIF power-down current
.include ../circuit/dabif_modulator.sp

.param fs=8e6 period={1/fs}
.csparam supply={vdd}

vdd vdd 0 {vdd}

* Clock keeps running in power-down
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 100

* Enable held low through 1 kOhm
ren 0 en 1k

* IF input biased at its common mode, through 1 kOhm on each leg
vif if_source 0 {vdd/2}
rinp if_source inp 1k
rinn if_source inn 1k

* Trim code 0
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k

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
