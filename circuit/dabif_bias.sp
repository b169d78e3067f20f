* DABIF bias generator

.subckt dabif_bias vdd vss en ib_ota1 ib_ota2 vcm ready

* buffer enable
xen1p en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum-length inverter
xen1n en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xen2p en_buf en_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen2n en_buf en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* beta-multiplier core
xm3 ngate pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 5 uA per branch, long L for output resistance
xm4 pgate pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm1 ngate ngate vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ weak inversion at 5 uA
xm2 core_drain ngate core_source vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ K = 4 against M1
xcut pgate en_buf core_drain vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ minimum L, see below
xrb core_source vss vss rppd w=1u l=82u b=0 ps=0.18u  $ about 21 kOhm, sets 10 uA out at tt

* hold the core off
* The series switch xcut opens the M2 path in power-down. M2 is a long NMOS
* and leaks about 0.3 uA at ff, 85 C with the full supply across it.
xoffp pgate en_buf vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffn ngate en_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start up the core
xkup kick en_n vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ about 0.8 uA pull-up
xksense kick ngate vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ overpowers the pull-up once ngate is up
xkoff kick en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick pgate kick vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ strong kick, minimum L for low leakage

* mirror the outputs
xo1 ib_ota1 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 2x M4
xo2 ib_ota2 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 2x M4

* divide the supply
xdivp div_top en_n vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ on-resistance close to xdivn
xr1 div_top div_upper vss rppd w=0.5u l=144u b=0 ps=0.18u  $ 4 x 75 kOhm, 4 uA
xr2a div_upper div_upper_mid vss rppd w=0.5u l=72u b=0 ps=0.18u  $ split as xr3, keeps the divider symmetric about vcm
xr2b div_upper_mid vcm vss rppd w=0.5u l=72u b=0 ps=0.18u
xr3a vcm div_sense vss rppd w=0.5u l=72u b=0 ps=0.18u  $ 3/8 vdd tap for the supply detector
xr3b div_sense div_lower vss rppd w=0.5u l=72u b=0 ps=0.18u
xr4 div_lower div_bottom vss rppd w=0.5u l=144u b=0 ps=0.18u
xdivn div_bottom en_buf vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvcmoff vcm en_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense the supply
* xsense outruns the two copies of M1 once 5/8 of vdd exceeds its Vsg plus the
* drop on xrsense. That drop follows the voltage across xrb and rises with
* temperature, as does the supply that the bias needs to settle. With en low
* div_sense sits at vss and supply_ok rests at vdd with no path to vss.
xsense supply_ok div_sense sense_source vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ large area for a steady threshold
xrsense vdd sense_source vss rppd w=0.5u l=230u b=0 ps=0.18u  $ 120 kOhm, puts the threshold near 0.94 V at tt
xsenseload1 supply_ok ngate vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ two 0.65 uA copies of M1, same L as M1
xsenseload2 supply_ok ngate vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlowp supply_low supply_ok vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long, as supply_ok stops 0.1 V to 0.3 V below vdd
xlown supply_low supply_ok vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* time the settling
* The timer charges from a copy of the bias and is held empty while the kick
* is active or the supply is low, so ready cannot rise before the loop has let
* go of start-up and the supply has passed the detector's threshold.
xtimer timer pgate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 0.6 uA at tt
xtkick timer kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtoff timer en_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtlow timer supply_low vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers xtimer
xctimer timer vss cap_cmim w=11.5u l=11.5u  $ 0.2 pF, about 0.2 us at tt

* sense the timer
* The timer ramp is monotonic and is emptied only with en or a low supply, so a
* plain inverter and the gates after it give a clean edge. A Schmitt trigger
* here snapped faster than the solver could follow at slow_cold.
xsp1 timer_sensed timer vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long, limits the crowbar current on the slow ramp
xsn1 timer_sensed timer vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate ready with enable
xsetp settled timer_sensed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetn settled timer_sensed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnandp1 ready_n settled vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandp2 ready_n en_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandn1 ready_n settled nand_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandn2 nand_mid en_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutp ready ready_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives a flip-flop reset pin
xoutn ready ready_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Estimated wire loads
cwkick kick vss 2f
cwsupplyok supply_ok vss 2f
cwsupplylow supply_low vss 2f
cwsensed timer_sensed vss 2f
cwsettled settled vss 2f
cwreadyn ready_n vss 2f
cwready ready vss 5f
.ends dabif_bias
