* DABIF integration capacitor bank

.subckt dabif_capbank vg out rst vss therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14

* Fixed part
xcmain vg out cap_cmim w=28.58u l=28.58u  $ 1.230 pF, puts the slow_cold notch on code 1 of the drawn bank

* Reset switch
* Long channel, because its channel sits at mid-rail and sees only 0.54 V of drive at slow_cold.
xmreset vg rst out vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ under 100 ns with the full 1.96 pF at slow_cold

* Trim units, 3.14% steps of constant ratio
* Each switch sits at the virtual ground, so its gate drive does not move with the output swing.
* The sizes include the drawn bank's wiring, about 8.5 fF plus 0.36 fF for each unit switched in.
* The 27 C search then meets slow_cold on code 1 and fast_hot on code 14, half a step from either end.
xcu0 unit0 out cap_cmim w=5.02u l=5.02u  $ 38.6 fF, 3.14% of the bank below it
xmtrim0 vg therm0 unit0 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu1 unit1 out cap_cmim w=5.10u l=5.10u  $ 39.8 fF, 3.14% of the bank below it
xmtrim1 vg therm1 unit1 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu2 unit2 out cap_cmim w=5.18u l=5.18u  $ 41.1 fF, 3.14% of the bank below it
xmtrim2 vg therm2 unit2 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu3 unit3 out cap_cmim w=5.27u l=5.27u  $ 42.5 fF, 3.14% of the bank below it
xmtrim3 vg therm3 unit3 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu4 unit4 out cap_cmim w=5.35u l=5.35u  $ 43.8 fF, 3.14% of the bank below it
xmtrim4 vg therm4 unit4 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu5 unit5 out cap_cmim w=5.43u l=5.43u  $ 45.1 fF, 3.14% of the bank below it
xmtrim5 vg therm5 unit5 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu6 unit6 out cap_cmim w=5.52u l=5.52u  $ 46.6 fF, 3.14% of the bank below it
xmtrim6 vg therm6 unit6 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu7 unit7 out cap_cmim w=5.61u l=5.61u  $ 48.1 fF, 3.14% of the bank below it
xmtrim7 vg therm7 unit7 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu8 unit8 out cap_cmim w=5.69u l=5.69u  $ 49.5 fF, 3.14% of the bank below it
xmtrim8 vg therm8 unit8 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu9 unit9 out cap_cmim w=5.78u l=5.78u  $ 51.0 fF, 3.14% of the bank below it
xmtrim9 vg therm9 unit9 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu10 unit10 out cap_cmim w=5.87u l=5.87u  $ 52.6 fF, 3.14% of the bank below it
xmtrim10 vg therm10 unit10 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu11 unit11 out cap_cmim w=5.97u l=5.97u  $ 54.4 fF, 3.14% of the bank below it
xmtrim11 vg therm11 unit11 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu12 unit12 out cap_cmim w=6.06u l=6.06u  $ 56.1 fF, 3.14% of the bank below it
xmtrim12 vg therm12 unit12 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu13 unit13 out cap_cmim w=6.16u l=6.16u  $ 57.9 fF, 3.14% of the bank below it
xmtrim13 vg therm13 unit13 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu14 unit14 out cap_cmim w=6.25u l=6.25u  $ 59.6 fF, 3.14% of the bank below it
xmtrim14 vg therm14 unit14 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
.ends dabif_capbank
