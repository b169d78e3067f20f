* DABIF clocking, clk pin to bit
.include ../circuit/dabif_comparator.sp
.include ../circuit/dabif_clocking.sp

* Clock through 100 Ohm with 200 ps edges, as in the loop bench
Vclk clk_source 0 PULSE(0 {vdd} 62.5n 200p 200p 62.3n 125n)
Rclk clk_source clk 100

* Enabled throughout
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* Drive the comparator like the summer node, 50 mV of alternating sign.
* The step lands 20 ns after each rising edge, so the decisions alternate and
* the bit toggles on every edge.
Vcm cm 0 {vdd/2}
Vdp srcp cm PULSE(50m -50m 82.5n 100p 100p 124.9n 250n)
Vdn cm srcn PULSE(50m -50m 82.5n 100p 100p 124.9n 250n)
Rsp srcp inp 107k
Csp inp 0 0.1p
Rsn srcn inn 107k
Csn inn 0 0.1p

* Place the clock buffer, gate, retiming flip-flop and bit driver, and the
* comparator on the gated clock
xclocking vdd 0 clk en en q clk_buf clk_gated y yb bit dabif_clocking
xcomparator vdd 0 inp inn clk_gated q qb dabif_comparator

* Start the output latch at q low
.ic v(xcomparator.lq)=0

* Estimated wire loads of the modulator, and the bit pin's load of the loop bench
Cwq q 0 5f
Cwqb qb 0 5f
Cwclk clk_gated 0 20f
Cwclkbuf clk_buf 0 10f
Cwy y 0 5f
Cwyb yb 0 5f
Cbit bit 0 10f

.control
save clk bit vdd
tran 0.1n 1.4u

meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2

* check that the bit follows each decision one period later
let wrong_bits = 0
let k = 1
while k < 10
  let tcheck = 62.5e-9 + k*125e-9 + 40e-9
  let bk = -1
  meas tran bk find v(bit) at=$&tcheck
  let expected = vsup*(1 - (k - 1) % 2)
  if abs(bk - expected) > vhalf
    let wrong_bits = wrong_bits + 1
  end
  let k = k + 1
end

* time the bit from the clk pin, falling on even edges and rising on odd ones
let missing = 0
let bit_fall_ns = 0
let bit_rise_ns = 0
foreach edge 6 7 8 9
  let tstart = 62.5e-9 + $edge*125e-9 - 1e-9
  let delay = -1
  meas tran delay trig v(clk) val=$&vhalf td=$&tstart rise=1 targ v(bit) val=$&vhalf td=$&tstart cross=1
  if delay < 0
    let missing = missing + 1
  end
  if $edge % 2 = 0
    if delay*1e9 > bit_fall_ns
      let bit_fall_ns = delay*1e9
    end
  else
    if delay*1e9 > bit_rise_ns
      let bit_rise_ns = delay*1e9
    end
  end
end

let bit_delay_ns = bit_rise_ns
if bit_fall_ns > bit_delay_ns
  let bit_delay_ns = bit_fall_ns
end
echo "measures missing: $&missing"
print wrong_bits
print bit_rise_ns
print bit_fall_ns
print bit_delay_ns
.endc

.end
