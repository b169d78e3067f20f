* DABIF capacitor bank switch time constants
.include ../circuit/dabif_capbank.sp

* Mid-rail nodes, as in the loop
vvg vg 0 {vdd/2}
vout drive 0 pwl(0 {vdd/2} 10n {vdd/2} 10.1n {vdd/2+0.05})
rout drive out 10

* Gate drives through the resistance of a kit gate output
vhigh high 0 {vdd}
rhigh high on 1k
rlow low 0 1k

* Branch: only the largest unit switched in
xbranch vg out low 0 low low low low low low low low low low low low low low on dabif_capbank

* Reset: every unit in, switch closed, 10 mV across it
vvg2 vg2 0 {vdd/2}
vout2 out2 0 {vdd/2+0.01}
xreset vg2 out2 on 0 on on on on on on on on on on on on on on on dabif_capbank

* Size: every unit in, switch open
vvg3 vg3 0 {vdd/2}
vout3 out3 0 dc {vdd/2} ac 1
xsize vg3 out3 low 0 on on on on on on on on on on on on on on on dabif_capbank

* Estimated wire loads
cwvg vg 0 10f
cwout out 0 10f

.control
* Time the largest branch decaying back to the virtual ground
tran 5p 30n
let excess = v(xbranch.unit14) - v(vg)
meas tran peak max excess from=10n to=12n
meas tran settle when excess=0.3679*peak fall=1 td=10.1n
let branch_tau_ns = (settle - 10.05n) * 1e9
print branch_tau_ns

* Multiply the reset switch resistance by the largest bank
op
let reset_ohm = 0.01 / abs(i(vvg2))
ac lin 1 1meg 1meg
let cmax = abs(i(vvg3)) / (2 * pi * 1e6)
let reset_tau_ns = op1.reset_ohm * cmax * 1e9
let cmax_pf = cmax * 1e12
print reset_tau_ns cmax_pf
.endc
.end
