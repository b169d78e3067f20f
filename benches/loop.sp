* DABIF modulator loop at -6 dBFS
.include ../circuit/dabif_logic_cosim.sp
.include ../circuit/dabif_modulator.sp

* Clock and tone, coherent over the 256 measured cycles
.param fs=8e6 period={1/fs} tone={33*fs/256}
.param start={32/fs} stop={289/fs}
.csparam start={start}
.csparam stop={stop}
.csparam half={vdd/2}

* Trim code, replaced by the one that benches/loop.tcl searches at 27 C
.param code=8
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* Supply and inputs ramped from zero, so the operating point is the unpowered one
.include supply_ramp.sp

* Clock through 100 Ohm with 200 ps edges
vclk clk_source 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
rclk clk_source clk 100

* Enable through the 100 Ohm of a driving gate, raised with the supply already up
ven en_source 0 pwl(0 0 150n 0 150.1n {vdd})
ren en_source en 100

* IF input at -6 dBFS: VDD/4 differential peak, 1 kOhm source on each leg.
* benches/loop.tcl replaces the level for runs at other levels.
.param level_dbfs=-6.0206
vcm if_cm 0 pwl(0 0 100n {vdd/2})
vinp inp_source if_cm sin(0 {vdd/4*pow(10, level_dbfs/20)} {tone})
vinn inn_source if_cm sin(0 {-vdd/4*pow(10, level_dbfs/20)} {tone})
rinp inp_source inp 1k
rinn inn_source inn 1k

* Static trim code through 100 Ohm
vtrim0 trim0_source 0 pwl(0 0 100n {bit0*vdd})
vtrim1 trim1_source 0 pwl(0 0 100n {bit1*vdd})
vtrim2 trim2_source 0 pwl(0 0 100n {bit2*vdd})
vtrim3 trim3_source 0 pwl(0 0 100n {bit3*vdd})
rtrim0 trim0_source trim0 100
rtrim1 trim1_source trim1 100
rtrim2 trim2_source trim2 100
rtrim3 trim3_source trim3 100

xdut vdd 0 clk en inp inn trim0 trim1 trim2 trim3 bit valid dabif_modulator

* Output load, one kit gate input and some wire
cbit bit 0 10f
cvalid valid 0 10f

.save v(clk) v(bit) v(valid) v(xdut.sum1p) v(xdut.sum1n) v(xdut.xresonator.sum2p) v(xdut.xresonator.sum2n)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn)

* XSPICE cuts the truncation tolerance to 1 once the logic runs in Icarus, which
* doubles the steps, so xtrtol keeps the default of 7.
.option xtrtol=7

* Integrate trapezoidally at the header's reltol of 1e-4. Gear damps the
* resonator, and against a reltol 1e-5 reference it took more Newton
* iterations and landed further off.
.option method=trap
.tran 1n {stop} 0 20n
.control
run

* Virtual-ground error of either OTA, the stability figure
let vg1 = abs(v(xdut.sum1p) - v(xdut.sum1n))
let vg2 = abs(v(xdut.xresonator.sum2p) - v(xdut.xresonator.sum2n))
meas tran vg1_peak max vg1 from=$&start to=$&stop
meas tran vg2_peak max vg2 from=$&start to=$&stop
let vg_error_mv = max(vg1_peak, vg2_peak) * 1000
print vg_error_mv

* Integrator swings
let swing1 = abs(v(xdut.x1p) - v(xdut.x1n))
let swing2 = abs(v(xdut.x2p) - v(xdut.x2n))
meas tran int1_peak_v max swing1 from=$&start to=$&stop
meas tran int2_peak_v max swing2 from=$&start to=$&stop

* Data valid must be up before the measured window
meas tran valid_at when v(valid)=$&half rise=1

* Write the clock and bitstream for the spectrum, and the states and summer
* node that the model's replay starts from and decides on
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let summer = v(xdut.sump) - v(xdut.sumn)
linearize v(clk) v(bit) x1 x2 summer
wrdata loop_bits.txt v(clk) v(bit)
wrdata loop_states.txt v(clk) x1 x2 summer
.endc
.end
