* DABIF supply detector threshold and bias flatness on the bias block
.include ../circuit/dabif_bias.sp

* Ramp the supply to 1.32 V and back over 200 us each way, with en tied high
* At 6.6 mV/us the detector's lag of about 0.4 us is under 3 mV.
.param top=1.32 ramp=200u hold=10u
.csparam top={top}
.csparam ramp={ramp}
.csparam hold={hold}
.csparam corner_vdd={vdd}
vdd vdd 0 pwl(0 0 {ramp} {top} {ramp+hold} {top} {2*ramp+hold} 0)
ren vdd en 1k

* place the bias block
xbias vdd 0 en ib1 ib2 vcm ready dabif_bias

* load the outputs with OTA input diodes
vib1 ib1 d1 0
xd1 d1 d1 0 0 sg13_lv_nmos w=2.4u l=2u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
vib2 ib2 d2 0
xd2 d2 d2 0 0 sg13_lv_nmos w=2.4u l=2u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u

* load vcm with gate capacitance
cvcm vcm 0 0.1p

* load ready with a flip-flop reset pin
xrn 0 ready 0 0 sg13_lv_nmos w=1.68u l=0.13u ng=1 as=0.57p ad=0.57p ps=4.04u pd=4.04u
xrp vdd ready vdd vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 as=0.43p ad=0.43p ps=3.2u pd=3.2u

* As the supply falls past the release, the timer and ready snap within 30 ns
* at 0.75 V; at reltol 1e-4 the solver stopped there in one mismatch sample of
* thirty, and 1e-5 ran it through with the same threshold within 0.01 mV.
.option reltol=1e-5

.save v(vdd) v(xbias.supply_low) i(vib1)
.tran 20n {2*ramp+hold}
.control
run

* Each figure starts at a value that fails its row, because a measure that
* misses its event keeps the value it had.
let threshold_mv = 9999
let release_mv = 0
let hysteresis_mv = 0
let bias_flat_pct = 100

* supply_low falls through half the supply as the supply rises past the
* threshold, and rises again as it falls past the release. The first 5 us
* (under 33 mV) are skipped, where every node starts at zero.
let low_less_half = v(xbias.supply_low) - 0.5 * v(vdd)
let up_at = -1
let down_at = -1
let top_from = $&ramp + $&hold
meas tran up_at when low_less_half=0 fall=1 td=5u
meas tran down_at when low_less_half=0 rise=1 td=$&top_from
let up_ok = (up_at gt 5u) and (up_at lt $&ramp)
let down_ok = (down_at gt top_from) and (down_at lt 2 * $&ramp + $&hold)
if up_ok and down_ok
  meas tran threshold_v find v(vdd) at=$&up_at
  meas tran release_v find v(vdd) at=$&down_at
  let threshold_mv = threshold_v * 1000
  let release_mv = release_v * 1000
  let hysteresis_mv = threshold_mv - release_mv
else
  echo "detector: the threshold or the release was not found"
end

* Bias flatness: the largest departure of the output current on the rising
* ramp, from the release up to 1.32 V, from its value at the corner's supply
let ib = i(vib1)
let ib_corner = 0
let corner_at = 1
let from_at = 1
meas tran corner_at when v(vdd)=$&corner_vdd rise=1
if up_ok and down_ok
  meas tran from_at when v(vdd)=$&release_v rise=1
end
meas tran ib_corner find ib at=$&corner_at
if up_ok and down_ok and (abs(ib_corner) gt 1e-7)
  let departure = abs(ib / ib_corner - 1) * 100
  meas tran bias_flat_pct max departure from=$&from_at to=$&ramp
end
print threshold_mv release_mv hysteresis_mv bias_flat_pct
.endc
.end
