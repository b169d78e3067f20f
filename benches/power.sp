* DABIF active power
.include ../circuit/dabif_modulator.sp

.param fs=8e6 period={1/fs} tone={33*fs/256}
.param start={32/fs} stop={48/fs}
.csparam start={start}
.csparam stop={stop}
.csparam half={vdd/2}
.csparam supply={vdd}

vdd vdd 0 {vdd}

* Clock through 100 Ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 100

* Enable through 1 kOhm
ven en_source 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_source en 1k

* IF input at -6 dBFS through 1 kOhm on each leg
vinp inp_source 0 sin({vdd/2} {vdd/8} {tone})
vinn inn_source 0 sin({vdd/2} {-vdd/8} {tone})
rinp inp_source inp 1k
rinn inn_source inn 1k

* Mid trim code through 1 kOhm
vtrim_high trim_high 0 {vdd}
rtrim0 trim_high trim0 1k
rtrim1 trim_high trim1 1k
rtrim2 trim_high trim2 1k
rtrim3 0 trim3 1k

xdut vdd 0 clk en inp inn trim0 trim1 trim2 trim3 bit valid dabif_modulator
cbit bit 0 10f
cvalid valid 0 10f

.save i(vdd) v(valid)
* Trapezoidal steps at the default tolerance, so the run fits its time budget.
* The virtual-ground error is read against a 50 mV limit, far above the
* few millivolts of trapezoidal ringing.
.option method=trap reltol=1e-3
.tran 1n {stop} 0 20n
.control
run
meas tran idd_avg avg i(vdd) from=$&start to=$&stop
meas tran valid_at when v(valid)=$&half rise=1
let active_mw = -idd_avg * $&supply * 1000
print active_mw
.endc
.end
