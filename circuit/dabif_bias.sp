* DABIF bias generator
* A beta multiplier whose every current-setting drain is held by a cascode, so
* that its output stays within 0.3% from 0.85 V to 1.32 V at every locked
* corner, with a supply detector that lets ready rise only once the bias is
* flat.

.subckt dabif_bias vdd vss en ib_ota1 ib_ota2 vcm ready

* buffer enable
xen1p en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum-length inverter
xen1n en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xen2p en_buf en_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen2n en_buf en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* beta-multiplier core
* Ratios use equal 4 um fingers, because the kit's model gives a finger wider
* than about 16 um far less current per micron. Every current-setting drain is
* cascoded, because the drain of M2 alone moved the current 30% per volt.
xm3 m3_drain pgate vdd vdd sg13_lv_pmos w=12u l=2u ng=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 2.5 uA per branch, three 4 um fingers
xm3c ngate pcas m3_drain vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ cascode, fingers as M3, short for a light pcas
xm4 m4_drain pgate vdd vdd sg13_lv_pmos w=12u l=2u ng=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4c pgate pcas m4_drain vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm1 ngate ngate vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ weak inversion, one 4 um finger
xm2 m2_drain ngate core_source vss sg13_lv_nmos w=24u l=2u ng=6 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ K = 6 fingers of M1
xm2c pgate ncas m2_drain vss sg13_lv_nmos w=24u l=1u ng=6 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ wide, so its Vgs leaves headroom for M4
xrb core_source vss vss rppd w=1u l=110u b=0 ps=0.18u  $ about 28 kOhm, 10 uA out at tt

* hold the drain of M2
* A plain cascode let the drain of M2 follow the supply by 15 mV. xma drives
* the cascode gate to hold it at its own Vgs, within a millivolt.
xncass ncas pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one finger of M4, 0.8 uA
xma ncas m2_drain vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sets the drain of M2
xncasoff ncas en_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds xm2c off in power-down

* bias the PMOS cascodes
* The sink copies M4, not M1. A copy of M1 left the core stuck with M4 on and
* the cascodes off.
xpcasp pcas_ref pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one finger of M4, 0.8 uA
xpcasn pcas_ref pcas_ref vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcass pcas pcas_ref vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1:1 with xpcasn
xrpcas vdd pcas_top vss rppd w=0.5u l=350u b=0 ps=0.18u  $ about 180 kOhm, 0.15 V at tt
xpcasd pcas pcas pcas_top vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ finger and length of the cascodes

* hold the core off
xoffp pgate en_buf vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffn ngate en_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start up the core
xkup kick en_n vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ about 0.8 uA pull-up
xksense kick ngate vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ overpowers the pull-up once ngate is up
xkoff kick en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick pgate kick vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ strong kick, minimum L for low leakage

* mirror the outputs
xo1 o1_drain pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=12 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 4x M4, twelve 4 um fingers
xo1c ib_ota1 pcas o1_drain vdd sg13_lv_pmos w=48u l=0.5u ng=12 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ cascode, fingers as xo1
xo2 o2_drain pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=12 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xo2c ib_ota2 pcas o2_drain vdd sg13_lv_pmos w=48u l=0.5u ng=12 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* mirror the bias for the detector and the timer
* Copies whose drains swing hang from psub. Taken from pgate, their edges moved
* the outputs by up to 1.4% for 0.3 us.
xsubp sub_drain pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one finger of M4, 0.8 uA
xsubc sub_n pcas sub_drain vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cascode as the core's
xsubn sub_n sub_n vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long, so psub sitting above sub_n barely moves the copy
xsubm psub sub_n vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1:1 with xsubn
xsubd psub psub vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ density of M4
xsuboff psub en_buf vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds the copies off in power-down

* divide the supply
xdivp div_top en_n vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ on-resistance close to xdivn
xr1 div_top div_upper vss rppd w=0.5u l=144u b=0 ps=0.18u  $ 4 x 75 kOhm, 4 uA
xr2 div_upper vcm vss rppd w=0.5u l=144u b=0 ps=0.18u
xr3 vcm div_lower vss rppd w=0.5u l=144u b=0 ps=0.18u
xr4 div_lower div_bottom vss rppd w=0.5u l=144u b=0 ps=0.18u
xdivn div_bottom en_buf vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvcmoff vcm en_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense the supply
* The diode stack trips at one Vsg plus one Vgs, the supply that the branch of
* M4 and M2 needs, so the threshold follows the bias over process and
* temperature (0.72 V to 0.96 V, sigma near 8 mV). xfx adds 25 mV to 41 mV of
* hysteresis.
xstsw stack_source en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ opens the stack in power-down
xdp stack_top stack_top stack_source vdd sg13_lv_pmos w=1.4u l=17u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ low density, large area
xdn stack_top stack_top vss vss sg13_lv_nmos w=1.4u l=17u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xse supply_high_n stack_top vss vss sg13_lv_nmos w=6.4u l=17u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ about 4.6x xdn, places the threshold
xfl supply_high_n psub vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one finger of xsubd
xfx extra_drain psub vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ hysteresis
xfxsw supply_high_n supply_ok extra_drain vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ on while the supply is low
* Hold the detector low during the kick, so that a node left low in power-down
* cannot start the timer early.
xkinvp kick_n kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkinvn kick_n kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhkick supply_high_n kick_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokp supply_ok supply_high_n vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long, limits the crowbar current on a slow ramp
xokn supply_ok supply_high_n vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlowp supply_low supply_ok vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlown supply_low supply_ok vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* time the settling
* The timer stays empty while the kick is active or the supply is low. The
* detector already takes 0.15 us to 0.3 us at enable, so the timer is short.
xtimer timer psub vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one finger of xsubd, 0.8 uA at tt
xtkick timer kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtoff timer en_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtlow timer supply_low vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers xtimer
xctimer timer vss cap_cmim w=8.2u l=8.2u  $ 0.1 pF, about 0.06 us at tt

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
