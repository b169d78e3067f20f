* DABIF comparator offset, one mismatch draw a run
.include ../circuit/dabif_comparator.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd vdd 0 {vdd}

* clock through a kit buffer
Vck ck0 0 PULSE(0 {vdd} 62.5n 100p 100p 62.4n 125n)
XCKB clk ck0 vdd 0 sg13g2_buf_4

* ramp the input from -8 mV to +8 mV over 64 cycles
Vcm cm 0 {vdd/2}
Vdp srcp cm PWL(0 -4m 62.5n -4m 8.0625u 4m)
Vdn cm srcn PWL(0 -4m 62.5n -4m 8.0625u 4m)
Rsp srcp inp 107k
Csp inp 0 0.1p
Rsn srcn inn 107k
Csn inn 0 0.1p

* place the comparator and its loads
XDUT vdd 0 inp inn clk q qb dabif_comparator
.ic v(xdut.lq)=0
Cq q 0 10f
Cqb qb 0 10f

.control
save clk vdd q inp inn
tran 1n 8.2u

meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2

* find the trip point
* The first rise of q marks the first cycle decided high. The trip point is taken midway
* between the inputs sampled at that edge and at the edge before, 0.25 mV apart.
meas tran tflip when v(q)=$&vhalf rise=1 td=100n
let k = floor((tflip - 62.5e-9)/125e-9)
let thigh = 62.5e-9 + k*125e-9 - 0.2e-9
let tlow = thigh - 125e-9
let vin = v(inp) - v(inn)
meas tran vhigh find vin at=$&thigh
meas tran vlow find vin at=$&tlow

let offset_mv = (vhigh + vlow)/2*1e3
print offset_mv
.endc

.end
