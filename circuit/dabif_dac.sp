* DABIF one-bit resistor DAC and direct-path driver

.subckt dabif_dac vdd vss en y yb q qb sum1p sum1n tapp tapn

* Enable inverter
xmenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Main drivers, tri-state so no DC path is left from the IF input in power-down.
* dacp follows y and dacn follows yb. The loads are 629 kOhm, so on-resistance
* hardly matters and the devices are sized for edges under 1 ns into the rppd bar.
xmp1 dacp_s enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ enable, off when enb is high
xmp2 dacp yb dacp_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 dacp yb dacp_t vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn1 dacp_t en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmp3 dacn_s enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp4 dacn y dacn_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn4 dacn y dacn_t vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn3 dacn_t en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Feedback resistors into the first integrator
xrdacp dacp sum1p vss rppd w=0.5u l=1231u b=0 ps=0.18u  $ 629 kOhm, sets full scale against the 314.5 kOhm input
xrdacn dacn sum1n vss rppd w=0.5u l=1231u b=0 ps=0.18u

* Direct-path drivers from the SR latch
xmp5 dirp_s enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp6 dirp qb dirp_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn6 dirp qb dirp_t vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn5 dirp_t en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmp7 dirn_s enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp8 dirn q dirn_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn8 dirn q dirn_t vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn7 dirn_t en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* One-tenth tap, 45k + 10k + 45k
* The string draws 12 uA while enabled. Each tap node sees 45k in parallel with
* half of the 10k, 4.5 kOhm, which is taken off the summer's direct-path bar.
xrtap1 dirp tapp vss rppd w=2u l=349u b=0 ps=0.18u  $ 45 kOhm
xrtap2 tapp tapn vss rppd w=2u l=77.6u b=0 ps=0.18u  $ 10 kOhm
xrtap3 tapn dirn vss rppd w=2u l=349u b=0 ps=0.18u  $ 45 kOhm

.ends dabif_dac
