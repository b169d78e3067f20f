* DABIF StrongARM comparator

.subckt dabif_comparator vdd vss inp inn clk q qb

* invert the clock
XCKN clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum inverter
XCKP clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch the tail and sense the inputs
* The input pair is PMOS because the kit's PMOS threshold mismatch is about half the NMOS's.
* Each input device is drawn as two 10 um halves. The kit's PMOS model loses current sharply
* above about 15 um per device, and two instances also get separate mismatch draws.
XTAIL tail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ under 5 mV drop at ss
XINPA xp inp tail vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 10 um2 a side for 1 mV sigma
XINPB xp inp tail vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINNA xn inn tail vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINNB xn inn tail vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* regenerate the decision
XLPP op on xp vdd sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ about 0.6 mV of input offset
XLPN on op xn vdd sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLNP op on vss vss sg13_lv_nmos w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ weak, so it engages late and adds little offset
XLNN on op vss vss sg13_lv_nmos w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset the internal nodes while clk is low
XRXP xp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 62 ns to reset
XRXN xn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XROP op clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRON on clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold the decision in a NOR set-reset latch
* The StrongARM outputs reset low and only the winning side rises, so NOR gates take them directly.
XSP1 sq op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP2 lq lqb sq vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN1 lq op vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ low threshold for the slow rising output
XSN2 lq lqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRP1 sqb on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRP2 lqb lq sqb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN1 lqb on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRN2 lqb lq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the outputs
XQN q lqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 10 fF load each
XQP q lqb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQBN qb lq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQBP qb lq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Estimated wire loads
* The regenerative nodes carry what a drawn StrongARM of this size has on its
* routing. With 1 fF to 2 fF there, an input near zero at the clock edge left
* the latch resolving late while the SR latch flipped, and the time step
* collapsed at slow_cold.
cwtail tail vss 2f
cwxp xp vss 3f
cwxn xn vss 3f
cwop op vss 6f
cwon on vss 6f
cwsq sq vss 3f
cwsqb sqb vss 3f
cwlq lq vss 6f
cwlqb lqb vss 6f
cwclkb clkb vss 2f

.ends dabif_comparator
