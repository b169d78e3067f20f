* DABIF active power
.include ../circuit/dabif_logic.sp
.include ../circuit/dabif_modulator.sp

.param fs=8e6 period={1/fs} tone={33*fs/256}
.param start={32/fs} stop={48/fs}
.csparam start={start}
.csparam stop={stop}
.csparam half={vdd/2}
.csparam supply={vdd}

* Supply and inputs ramped from zero, so the operating point is the unpowered one
.include supply_ramp.sp

* Clock through 100 Ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 100

* Enable through the 100 Ohm of a driving gate, with a 1 ns edge. With a
* 0.1 ns edge the run stopped with "timestep too small" at node en as ready
* rose, 112 ns later, once the bias had its supply detector.
ven en_source 0 pwl(0 0 150n 0 151n {vdd})
ren en_source en 100

* IF input at -6 dBFS through 1 kOhm on each leg
vcm if_cm 0 pwl(0 0 100n {vdd/2})
vinp inp_source if_cm sin(0 {vdd/8} {tone})
vinn inn_source if_cm sin(0 {-vdd/8} {tone})
rinp inp_source inp 1k
rinn inn_source inn 1k

* Mid trim code through 100 Ohm
vtrim_high trim_high 0 pwl(0 0 100n {vdd})
rtrim0 trim_high trim0 100
rtrim1 trim_high trim1 100
rtrim2 trim_high trim2 100
rtrim3 0 trim3 100

xdut vdd 0 clk en inp inn trim0 trim1 trim2 trim3 bit valid dabif_modulator
cbit bit 0 10f
cvalid valid 0 10f

.save i(vdd) v(valid)
.tran 1n {stop} 0 20n
.control
run
meas tran idd_avg avg i(vdd) from=$&start to=$&stop
meas tran valid_at when v(valid)=$&half rise=1
let active_mw = -idd_avg * $&supply * 1000
print active_mw
.endc
.end
