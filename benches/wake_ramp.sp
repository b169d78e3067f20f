* DABIF wake-up through a slow supply ramp on the bias block, en tied high
.include ../circuit/dabif_bias.sp

* benches/wake.tcl runs this deck with 100 us and 1 ms ramps, where the whole
* macro would take too long. Data valid is taken 15 clock periods after
* bias_ready rises: the sequencer raises valid on the sixteenth rising clock
* edge after it sees en and bias_ready high (two synchronizer edges, thirteen
* counted gated edges and the one that raises valid), so 15 periods is the
* shortest delay that any phase of the clock gives, and the least settled
* bias. The wake bench checks that delay on the macro's own ramp cases.
.param fs=8e6 period={1/fs}
.param ramp=100u settle=20u
.param logic_periods=15
.csparam half={vdd/2}
.csparam supply_95={0.95*vdd}
.csparam logic_delay={logic_periods*period}
.csparam ramp={ramp}
.csparam settle={settle}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ren vdd en 1k

* place the bias block
xbias vdd 0 en ib1 ib2 vcm ready dabif_bias

* load the outputs with OTA input diodes, as in the startup bench
vib1 ib1 d1 0
xd1 d1 d1 0 0 sg13_lv_nmos w=2.4u l=2u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
vib2 ib2 d2 0
xd2 d2 d2 0 0 sg13_lv_nmos w=2.4u l=2u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u

* load vcm with gate capacitance
cvcm vcm 0 0.1p

* load ready with a flip-flop reset pin
xrn 0 ready 0 0 sg13_lv_nmos w=1.68u l=0.13u ng=1 as=0.57p ad=0.57p ps=4.04u pd=4.04u
xrp vdd ready vdd vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 as=0.43p ad=0.43p ps=3.2u pd=3.2u

.save v(vdd) v(ready) i(vib1)
.tran 20n {ramp+settle}
.control
run

* Each figure starts at a value that fails its row, because a measure that
* misses its event keeps the value it had. A bias_ready found within the
* first 5 us is under 0.1 V of supply and is passed over.
let supply_at = -1
let ready_at = 1
meas tran supply_at when v(vdd)=$&supply_95 rise=1
meas tran ready_at when v(ready)=$&half rise=1 td=5u
let valid_at = ready_at + $&logic_delay
let end_at = $&ramp + $&settle
let ready_vdd = 0
let valid_vdd = 0
let bias_valid = 0
let bias_final = 1e-30
meas tran ready_vdd find v(vdd) at=ready_at
meas tran valid_vdd find v(vdd) at=valid_at
let ib = i(vib1)
let settled_from = end_at - 2u
meas tran bias_final avg ib from=$&settled_from to=$&end_at
meas tran bias_valid find ib at=$&valid_at
let valid_us = (valid_at - supply_at) * 1e6
let bias_error_pct = abs(bias_valid - bias_final) / (abs(bias_final) + 1e-30) * 100
let valid_late = valid_at gt (end_at - 2u)
if valid_late
  echo "wake_ramp: data valid would rise after the supply has settled"
  let bias_error_pct = 100
end
print ready_vdd valid_vdd valid_us bias_error_pct
.endc
.end
