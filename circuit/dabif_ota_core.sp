* DABIF folded-cascode OTA core with CMFB

.subckt dabif_ota_core vdd vss inp inn outp outn vcm ibias en cms cmg

* invert the enable
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter

* clamp bias nodes in power-down
* The common-mode sense node is left free. Clamping it would tie the outputs to
* vss through the sense resistors, and with them the IF input through the
* integrator's resistors.
xsw1 ibias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, off in operation
xsw2 vbnc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, off in operation
xsw9 pcs enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, off in operation
xsw4 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, off in operation
xsw5 vbpc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, off in operation
xsw6 vcmfb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, off in operation
xsw7 dref en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, off in operation

* take the reference at the sink Vds
xmb0 rd ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ mirror unit, 10 uA per 10u finger in weak inversion
xmc0 ibias vbnc rd vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2 $ two NMOS cascode fingers, holds mb0 at the sink Vds

* bias the PMOS cascodes
xmb3a pcm ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ two units in series give about 5 uA
xmb3b pcd ibias pcm vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ upper half of the stack
xsw12 vbpc en pcd vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ drop below 2 mV at 5 uA
xmb4 vbpc vbpc pcs vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one PMOS cascode finger at 5 uA, matches m7 and m8
xsw8 pct enb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ drop below 2 mV at 5 uA
xrpc pct pcs vss rppd w=0.5u l=110u b=0 ps=0.18u $ 56 kOhm, about 0.3 V across the top sources

* bias the NMOS cascodes
xmb5 vbnc vbpc pcr vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy of mb4
xrpr vdd pcr vss rppd w=0.5u l=110u b=0 ps=0.18u $ copy of rpc
xmb6 vbnc vbnc ncs vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one NMOS cascode finger at 5 uA, matches m9 and m10
xrnc ncs vss vss rppd w=0.5u l=75u b=0 ps=0.18u $ 38 kOhm, about 0.2 V across the sinks

* Copy the tail current into the top-source reference. mr repeats one side of
* the input pair on vcm, so mb1 sees the tail voltage and the fixed top
* current follows the tail at every corner.
xmb1 rcs ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one unit, 10 uA
xsw10 rc en rcs vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ drop below 2 mV at 10 uA
xmr vbp vcm rc vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2 $ two input fingers at 5 uA, hold mb1 at the tail voltage
xmb2 vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2 $ two top fingers, 1:7.5 into m3 and m4

* Input pair
* One instance a side with m=14. The kit scales each instance's mismatch by its whole
* area, m included, so this draws the pair's offset as fourteen separate fingers would,
* with 26 fewer devices to simulate.
xm1 dn inp tail vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=14  $ 14 fingers of 10u/1u, about 6 uA each for gm/Id near 20
xm2 dp inn tail vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=14  $ 14 fingers of 10u/1u, about 6 uA each for gm/Id near 20
xm18 foldn pcs dn vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 $ 2 uA/um keeps the fold-node capacitance low
xm19 foldp pcs dp vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 $ 2 uA/um keeps the fold-node capacitance low
xm0 tail ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=15 $ 15 units, about 170 uA at the tt tail voltage

* top sources
xm3 foldp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=15 $ 15 fingers, half the tail
xm4 foldn vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=15 $ 15 fingers, half the tail
xm5 foldp vcmfb vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 $ four fingers, 1:4 from m17
xm6 foldn vcmfb vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 $ four fingers, 1:4 from m17

* output cascodes and sinks
xm7 outp vbpc foldp vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 $ short and wide for a high fold-node pole
xm8 outn vbpc foldn vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 $ short and wide for a high fold-node pole
xm9 outp vbnc sinkp vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 $ long for output resistance, 5 uA per finger
xm10 outn vbnc sinkn vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 $ long for output resistance, 5 uA per finger
xm11 sinkp ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2 $ two units, 20 uA
xm12 sinkn ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2 $ two units, 20 uA

* sense the output common mode
xrs1 outp cms vss rppd w=0.5u l=3900u b=0 ps=0.18u $ 2 MOhm, light differential load
xrs2 outn cms vss rppd w=0.5u l=3900u b=0 ps=0.18u $ 2 MOhm, light differential load
xcs1 outp cms cap_cmim w=14u l=14u $ 0.29 pF, carries the sense above 1 MHz
xcs2 outn cms cap_cmim w=14u l=14u $ 0.29 pF, carries the sense above 1 MHz

* CMFB error amplifier
xm13 dref cmg ctail vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 5 uA each at gm/Id near 20
xm14 vcmfb vcm ctail vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 5 uA each at gm/Id near 20
xm15 cts ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one unit, 10 uA
xsw11 ctail en cts vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ drop below 2 mV at 10 uA
xm16 dref dref vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches m17 to balance the pair
xm17 vcmfb vcmfb vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one top finger, 1:4 into m5 and m6

.ends dabif_ota_core
