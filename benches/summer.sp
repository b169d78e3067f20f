* DABIF summer node time constant
.include ../circuit/dabif_summer.sp
.include ../circuit/dabif_dac.sp
.include ../circuit/dabif_comparator.sp

vdd vdd 0 {vdd}

* Integrator outputs at mid-rail, through an OTA's output resistance
vx x 0 {vdd/2}
rx1p x x1p 1k
rx1n x x1n 1k
rx2p x x2p 1k
rx2n x x2n 1k

* Direct path steps at 20 ns, driven as the SR latch would
ven en 0 {vdd}
vq q_source 0 pwl(0 0 20n 0 20.1n {vdd})
vqb qb_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rq q_source q 1k
rqb qb_source qb 1k
vy y 0 0
vyb yb 0 {vdd}
vsum1 sum1 0 {vdd/2}
xdac vdd 0 en y yb q qb sum1 sum1 tapp tapn dabif_dac

xsummer x1p x1n x2p x2n tapp tapn sump sumn 0 dabif_summer

* Comparator as the load, held in reset
vclk clk 0 0
xcomparator vdd 0 sump sumn clk cq cqb dabif_comparator

* Estimated wire loads
cwsump sump 0 5f
cwsumn sumn 0 5f
cwtapp tapp 0 5f
cwtapn tapn 0 5f

.save v(sump) v(sumn)
.tran 10p 300n
.control
run
let difference = v(sumn) - v(sump)
meas tran final find difference at=290n
meas tran initial find difference at=19n
let target = initial + 0.632 * (final - initial)
meas tran crossing when difference=$&target cross=1
let tau_ns = (crossing - 20.05n) * 1e9
print tau_ns
.endc
.end
