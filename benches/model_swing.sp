* DABIF integrator gain against output swing for the loop model
.include ../circuit/dabif_integrator.sp

* Trim code, replaced by the one that benches/model.tcl searches at 27 C
.param code=8

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vmid mid 0 {vdd/2}

* Bias enabled, integrators out of reset
ven en_source 0 {vdd}
ren en_source en 1k
rrst 0 rst 1k

* Hold the DAC inputs at mid-rail, as in the notch rig
rmid_y mid ym 1k
rmid_yb mid ybm 1k
rmid_q mid qm 1k
rmid_qb mid qbm 1k

* Resonator with the loop closed, as in dabif_resonator
xbias vdd 0 en ib1 ib2 vcm ready dabif_bias
xint1 vdd 0 s1p s1n x1p x1n vcm ib1 en rst therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_integrator
xint2 vdd 0 s2p s2n x2p x2n vcm ib2 en rst therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_integrator
xrin_p ifp s1n 0 rppd w=0.5u l=615.4u b=0 ps=0.18u
xrin_n ifn s1p 0 rppd w=0.5u l=615.4u b=0 ps=0.18u
xr21_p x2p s1p 0 rppd w=2u l=775.7u b=0 ps=0.18u
xr21_n x2n s1n 0 rppd w=2u l=775.7u b=0 ps=0.18u
xr12_p x1p s2n 0 rppd w=2u l=775.7u b=0 ps=0.18u
xr12_n x1n s2p 0 rppd w=2u l=775.7u b=0 ps=0.18u
xsummer x1p x1n x2p x2n tapp tapn sump sumn 0 dabif_summer
xdac vdd 0 en ym ybm qm qbm s1p s1n tapp tapn dabif_dac
rif_p mid ifp 1k
rif_n mid ifn 1k
cwx1p x1p 0 15f
cwx1n x1n 0 15f
cwx2p x2p 0 15f
cwx2n x2n 0 15f
cws1p s1p 0 10f
cws1n s1n 0 10f
cws2p s2p 0 10f
cws2n s2n 0 10f

* Drive each summing node differentially
* At DC the loop balances the current into one integrator's summing node with
* the other integrator's output, so iswing1 sets x1 through the 100 kOhm pair
* into integrator 2, and iswing2 sets x2 through the pair into integrator 1. A
* floating current source adds no load and moves no common mode.
iswing1 s2n s2p dc 0
iswing2 s1n s1p dc 0

* Shunt every node with 100 GOhm.
* The bank's unused units float at DC behind their off switches. With the
* notch rig's 1 TOhm the sweep fell back on gmin stepping and a transient
* operating point at most points at slow_cold. A lower shunt loads the inner
* nodes of the drawn sense resistors and cuts the gain at large swing, by 0.8%
* at 600 mV at tt with 10 GOhm, against 0.1% here.
.option rshunt=1e11

.control
save x1p x1n x2p x2n s1p s1n s2p s2n

* Sweep each output outward from zero in both directions.
* Each sweep starts at zero, so the first crossing of a level lies where the
* loop still holds and a fold-back past saturation is never read.
foreach stage 1 2
  foreach side 1 -1
    let stop = $side * 4u
    let step = $side * 100n
    dc iswing{$stage} 0 $&stop $&step

    * Turn the output positive along the sweep
    let x = v(x{$stage}p) - v(x{$stage}n)
    let e = v(s{$stage}p) - v(s{$stage}n)
    let last = x[length(x) - 1]
    let x = x * last / abs(last)
    let reach = vecmax(x)

    * Read the summing-node error at each level the output reaches
    foreach level 25 100 200 300 400 500 600
      let target = $level * 1e-3
      let error_at = 0
      let found_{$level} = 0
      if reach > target
        meas dc error_at find e when x=$&target
        let found_{$level} = 1
      end
      let error_{$level} = error_at
    end

    * Take the secant across both sides, which cancels the offset.
    * A level that either side does not reach gets a gain of 1, a dead stage.
    if $side = 1
      set first = $curplot
    else
      foreach level 25 100 200 300 400 500 600
        let both = {$first}.found_{$level} * found_{$level}
        let gain = 1
        if both > 0
          let gain = 2 * $level * 1e-3 / abs({$first}.error_{$level} - error_{$level})
        end
        let int{$stage}_gain_{$level}mv = gain
        print int{$stage}_gain_{$level}mv
      end
    end
  end
end
.endc
.end
