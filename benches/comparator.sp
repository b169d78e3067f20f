* DABIF comparator decision time, hold margin and kickback
.include ../circuit/dabif_comparator.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* power the comparator apart from its loads
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* clock through a kit buffer for 15 edges, then hold low
Vck ck0 0 PULSE(0 {vdd} 62.5n 100p 100p 62.4n 125n 15)
XCKB clk ck0 vdd 0 sg13g2_buf_4

* drive the inputs like the summer node
* The differential step lands 20 ns after each rising edge, so the input settles for about 105 ns before the next decision.
Vcm cm 0 {vdd/2}
Vdp srcp cm PWL(0 0.5m 82.5n 0.5m 82.6n -0.5m 207.5n -0.5m 207.6n 0.5m 332.5n 0.5m 332.6n -0.5m 457.5n -0.5m 457.6n 0.5m
+ 582.5n 0.5m 582.6n -0.5m 707.5n -0.5m 707.6n 50m 832.5n 50m 832.6n -50m 957.5n -50m 957.6n 50m 1082.5n 50m 1082.6n -50m
+ 1207.5n -50m 1207.6n -0.5m 1332.5n -0.5m 1332.6n 0.5m)
Vdn cm srcn PWL(0 0.5m 82.5n 0.5m 82.6n -0.5m 207.5n -0.5m 207.6n 0.5m 332.5n 0.5m 332.6n -0.5m 457.5n -0.5m 457.6n 0.5m
+ 582.5n 0.5m 582.6n -0.5m 707.5n -0.5m 707.6n 50m 832.5n 50m 832.6n -50m 957.5n -50m 957.6n 50m 1082.5n 50m 1082.6n -50m
+ 1207.5n -50m 1207.6n -0.5m 1332.5n -0.5m 1332.6n 0.5m)
Rsp srcp inp 107k
Csp inp 0 0.1p
Rsn srcn inn 107k
Csn inn 0 0.1p

* place the comparator
XDUT vddc 0 inp inn clk q qb dabif_comparator

* start the output latch at q low
* The operating point otherwise leaves the set-reset latch balanced, and its late resolution kicks the first decision.
.ic v(xdut.lq)=0

* load with the retiming flip-flops and driver gates
XFFQ ffq ffqn clk q vdd vdd 0 sg13g2_dfrbp_1
XFFQB ffqb ffqbn clk qb vdd vdd 0 sg13g2_dfrbp_1
Cq q 0 8.5f
Cqb qb 0 8.5f

.control
save clk q qb ffq inp inn vdd vddc#branch
tran 0.1n 3u

meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2

* check decisions and retimed bits at every edge
compose expect values 1 0 1 0 1 0 1 0 1 0 0 1 1 1 1
let wrong_decisions = 0
let wrong_retimed = 0
let k = 0
while k < 15
  let tcheck = 62.5e-9 + k*125e-9 + 40e-9
  let qk = -1
  let fk = -1
  meas tran qk find v(q) at=$&tcheck
  meas tran fk find v(ffq) at=$&tcheck
  if abs(qk - vsup*expect[k]) > vhalf
    let wrong_decisions = wrong_decisions + 1
  end
  if k > 0
    if abs(fk - vsup*expect[k-1]) > vhalf
      let wrong_retimed = wrong_retimed + 1
    end
  end
  let k = k + 1
end

* time the 1 mV decisions on edges 4 and 5
let decision = 0
let missing = 0
foreach edge 4 5
  let tstart = 62.5e-9 + $edge*125e-9 - 1e-9
  let dq = -1
  let dqb = -1
  meas tran dq trig v(clk) val=$&vhalf td=$&tstart rise=1 targ v(q) val=$&vhalf td=$&tstart cross=1
  meas tran dqb trig v(clk) val=$&vhalf td=$&tstart rise=1 targ v(qb) val=$&vhalf td=$&tstart cross=1
  if dq < 0 | dqb < 0
    let missing = missing + 1
  end
  if dq > decision
    let decision = dq
  end
  if dqb > decision
    let decision = dqb
  end
end

* time the earliest output change for 100 mV on edges 8 and 9
let fastest = 1
foreach edge 8 9
  let tstart = 62.5e-9 + $edge*125e-9 - 1e-9
  let dq = -1
  let dqb = -1
  meas tran dq trig v(clk) val=$&vhalf td=$&tstart rise=1 targ v(q) val=$&vhalf td=$&tstart cross=1
  meas tran dqb trig v(clk) val=$&vhalf td=$&tstart rise=1 targ v(qb) val=$&vhalf td=$&tstart cross=1
  if dq < 0 | dqb < 0
    let missing = missing + 1
  end
  if dq < fastest
    let fastest = dq
  end
  if dqb < fastest
    let fastest = dqb
  end
end

* measure the input residue before edge 14, after three +1 mV decisions
let ksample = 62.5e-9 + 14*125e-9
let vin = v(inp) - v(inn)
meas tran vin_diff find vin at=$&ksample

* average the supply current, clocked and with the clock held low
let idd = -i(Vddc)
meas tran idd_clocked avg idd from=62.5n to=1812.5n
meas tran idd_low avg idd from=2.5u to=3u

let decision_ns = decision*1e9
let clk_to_q_ns = fastest*1e9
let kickback_uv = (vin_diff - 1e-3)*1e6
let idd_clocked_ua = idd_clocked*1e6
let idd_clock_low_na = idd_low*1e9
echo "measures missing: $&missing"
print decision_ns
print clk_to_q_ns
print kickback_uv
print wrong_decisions
print wrong_retimed
print idd_clocked_ua
print idd_clock_low_na
.endc

.end
