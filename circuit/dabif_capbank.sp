* DABIF integration capacitor bank

.subckt dabif_capbank vg out rst vss therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14

* Fixed part
xcmain vg out cap_cmim w=28.47u l=28.47u  $ 1.22 pF, the bottom of the trim range

* Reset switch
* Long channel, because its channel sits at mid-rail and sees only 0.54 V of drive at slow_cold.
xmreset vg rst out vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ under 100 ns with 1.95 pF at slow_cold

* Trim units, 3.1% steps of constant ratio
* Each switch sits at the virtual ground, so its gate drive does not move with the output swing.
xcu0 unit0 out cap_cmim w=4.97u l=4.97u  $ 37.8 fF
xmtrim0 vg therm0 unit0 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu1 unit1 out cap_cmim w=5.05u l=5.05u  $ 39.1 fF
xmtrim1 vg therm1 unit1 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu2 unit2 out cap_cmim w=5.12u l=5.12u  $ 40.1 fF
xmtrim2 vg therm2 unit2 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu3 unit3 out cap_cmim w=5.20u l=5.20u  $ 41.4 fF
xmtrim3 vg therm3 unit3 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu4 unit4 out cap_cmim w=5.28u l=5.28u  $ 42.7 fF
xmtrim4 vg therm4 unit4 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu5 unit5 out cap_cmim w=5.37u l=5.37u  $ 44.1 fF
xmtrim5 vg therm5 unit5 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu6 unit6 out cap_cmim w=5.45u l=5.45u  $ 45.4 fF
xmtrim6 vg therm6 unit6 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu7 unit7 out cap_cmim w=5.53u l=5.53u  $ 46.8 fF
xmtrim7 vg therm7 unit7 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu8 unit8 out cap_cmim w=5.62u l=5.62u  $ 48.3 fF
xmtrim8 vg therm8 unit8 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu9 unit9 out cap_cmim w=5.71u l=5.71u  $ 49.8 fF
xmtrim9 vg therm9 unit9 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu10 unit10 out cap_cmim w=5.80u l=5.80u  $ 51.4 fF
xmtrim10 vg therm10 unit10 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu11 unit11 out cap_cmim w=5.89u l=5.89u  $ 53.0 fF
xmtrim11 vg therm11 unit11 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu12 unit12 out cap_cmim w=5.98u l=5.98u  $ 54.6 fF
xmtrim12 vg therm12 unit12 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu13 unit13 out cap_cmim w=6.07u l=6.07u  $ 56.2 fF
xmtrim13 vg therm13 unit13 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
xcu14 unit14 out cap_cmim w=6.16u l=6.16u  $ 57.9 fF
xmtrim14 vg therm14 unit14 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ branch under 1 ns at slow_cold
.ends dabif_capbank
