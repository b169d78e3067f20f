* DABIF folded-cascode OTA core with CMFB

.subckt dabif_ota_core vdd vss inp inn outp outn vcm ibias en cms cmg

* invert the enable
xinvp enb en vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ minimum length, 5u to share the switch rows
xinvn enb en vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ minimum length, 5u to share the switch rows

* clamp bias nodes in power-down
* The common-mode sense node is left free. Clamping it would tie the outputs to
* vss through the sense resistors, and with them the IF input through the
* integrator's resistors.
xsw1 ibias enb vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ minimum length, off in operation, 5u to share the switch rows
xsw2 vbnc enb vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ minimum length, off in operation, 5u to share the switch rows
xsw9 pcs enb vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ minimum length, off in operation, 5u to share the switch rows
xsw4 vbp en vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ minimum length, off in operation, 5u to share the switch rows
xsw5 vbpc en vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ minimum length, off in operation, 5u to share the switch rows
xsw6 vcmfb en vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ minimum length, off in operation, 5u to share the switch rows
xsw7 dref en vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ minimum length, off in operation, 5u to share the switch rows

* take the reference at the sink Vds
xmb0 rd ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ mirror unit, 10 uA per 10u finger in weak inversion
xmc0 ibias vbnc rd vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2 $ two NMOS cascode fingers, holds mb0 at the sink Vds

* bias the PMOS cascodes
xmb3a pcm ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ two units in series give about 5 uA
xmb3b pcd ibias pcm vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ upper half of the stack
xsw12 vbpc en pcd vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ drop below 2 mV at 5 uA
xmb4 vbpc vbpc pcs vdd sg13_lv_pmos w=10u l=0.15u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one PMOS cascode finger at 5 uA, matches m7 and m8
xsw8 pct enb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ drop below 2 mV at 5 uA

* Tap the top-source drop for the input cascodes. pcs sits about 0.3 V below
* vdd with the fold nodes, and an input cascode gate there left the input pair
* in triode at 85 C and 1.08 V. The tap at pcg gives the pair about 0.1 V more.
xrpc1 pct pcg vss rppd w=0.5u l=75u b=0 ps=0.18u $ 38 kOhm, 0.19 V below vdd
xrpc2 pcg pcs vss rppd w=0.5u l=35u b=0 ps=0.18u $ 18 kOhm, 56 kOhm in all, about 0.3 V across the top sources

* bias the NMOS cascodes
xmb5 vbnc vbpc pcr vdd sg13_lv_pmos w=10u l=0.15u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy of mb4
xrpr vdd pcr vss rppd w=0.5u l=110u b=0 ps=0.18u $ copy of rpc1 and rpc2
xmb6 vbnc vbnc ncs vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one NMOS cascode finger at 5 uA, matches m9 and m10
xrnc ncs vss vss rppd w=0.5u l=75u b=0 ps=0.18u $ 38 kOhm, about 0.2 V across the sinks

* Copy the tail current into the top-source reference. The replica fingers
* take their gates from the OTA inputs, so mb1 sits at the real tail voltage
* and the top current follows the tail even when the input common mode leaves
* its range. With the replica on vcm instead, the resonator held a state with
* one OTA's inputs near vss and the other's outputs near vss.
xmb1 rcs ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one unit, 10 uA
xsw10 rc en rcs vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ drop below 2 mV at 10 uA
xmrp vbp inp rc vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one input finger at 5 uA, holds mb1 at the tail voltage
xmrn vbp inn rc vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ same on the other input
xmb2 vbpd vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one top finger, 1:8 into m3 and m4
xrbp vbpd vbp vss rppd w=0.5u l=30u b=0 ps=0.18u $ 15 kOhm, brings the mb2 Vds near that of m3 and m4

* Input pair
* One instance a side with m=16. The kit scales each instance's mismatch by its whole
* area, m included, so this draws the pair's offset as sixteen separate fingers would,
* with 30 fewer devices to simulate.
xm1 dn inp tail vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=16 $ 16 fingers of 10u/1u, about 5.5 uA each, ABBA units of two
xm2 dp inn tail vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=16 $ 16 fingers of 10u/1u, about 5.5 uA each, ABBA units of two
xm18 foldn pcg dn vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 $ 2 uA/um keeps the fold-node capacitance low
xm19 foldp pcg dp vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 $ 2 uA/um keeps the fold-node capacitance low
xm0 tail ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=15 $ 15 units, about 170 uA at the tt tail voltage

* top sources
xm3 foldp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=8 $ eight fingers, half the tail, few for a low fold-node capacitance
xm4 foldn vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=8 $ eight fingers, half the tail, few for a low fold-node capacitance
xm5 foldp vcmfb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=3 $ three fingers, 1:3 from m17
xm6 foldn vcmfb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=3 $ three fingers, 1:3 from m17

* output cascodes and sinks
xm7 outp vbpc foldp vdd sg13_lv_pmos w=10u l=0.15u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 $ short for a high fold-node pole, wide for gm in weak inversion
xm8 outn vbpc foldn vdd sg13_lv_pmos w=10u l=0.15u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 $ short for a high fold-node pole, wide for gm in weak inversion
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
xm13 dref cmg ctail vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA each, 10u keeps the tail out of triode at slow_cold
xm14 vcmfb vcm ctail vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA each, 10u keeps the tail out of triode at slow_cold
xm15 cts ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one unit, 10 uA
xsw11 ctail en cts vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ drop below 2 mV at 10 uA
xm16 dref dref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches m17 to balance the pair
xm17 vcmfb vcmfb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one top finger, 1:3 into m5 and m6, short for a high CMFB pole

.ends dabif_ota_core
