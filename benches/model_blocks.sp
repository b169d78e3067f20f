* DABIF block parameters for the loop model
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

* Resonator copies A and B. A opens the x2 to integrator 1 path and B the
* x1 to integrator 2 path for AC only: a 1 MH choke keeps the DC loop closed,
* which sets the operating point, and a 1 F capacitor brings in the test
* signal. The resistors are those of dabif_resonator.
xbias_a vdd 0 en ib1a ib2a vcma ready_a dabif_bias
xint1a vdd 0 s1ap s1an x1ap x1an vcma ib1a en rst therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_integrator
xint2a vdd 0 s2ap s2an x2ap x2an vcma ib2a en rst therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_integrator
xrin_pa ifap s1an 0 rppd w=0.5u l=615.4u b=0 ps=0.18u
xrin_na ifan s1ap 0 rppd w=0.5u l=615.4u b=0 ps=0.18u
xr21_pa t21p s1ap 0 rppd w=2u l=775.7u b=0 ps=0.18u
xr21_na t21n s1an 0 rppd w=2u l=775.7u b=0 ps=0.18u
xr12_pa x1ap s2an 0 rppd w=2u l=775.7u b=0 ps=0.18u
xr12_na x1an s2ap 0 rppd w=2u l=775.7u b=0 ps=0.18u
xsummer_a x1ap x1an x2ap x2an tapap tapan sumap suman 0 dabif_summer
xdac_a vdd 0 en ym ybm qm qbm s1ap s1an tapap tapan dabif_dac
lopen_pa x2ap t21p 1e6
lopen_na x2an t21n 1e6
ctest_pa t21p test21p 1
ctest_na t21n test21n 1
vtest_pa test21p 0 dc 0 ac 0.5
vtest_na test21n 0 dc 0 ac 0.5 180
vif_pa if_pa 0 dc {vdd/2} ac 0
vif_na if_na 0 dc {vdd/2} ac 0 180
rif_pa if_pa ifap 1k
rif_na if_na ifan 1k
cwx1pa x1ap 0 15f
cwx1na x1an 0 15f
cwx2pa x2ap 0 15f
cwx2na x2an 0 15f
cws1pa s1ap 0 10f
cws1na s1an 0 10f
cws2pa s2ap 0 10f
cws2na s2an 0 10f

xbias_b vdd 0 en ib1b ib2b vcmb ready_b dabif_bias
xint1b vdd 0 s1bp s1bn x1bp x1bn vcmb ib1b en rst therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_integrator
xint2b vdd 0 s2bp s2bn x2bp x2bn vcmb ib2b en rst therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_integrator
xrin_pb ifbp s1bn 0 rppd w=0.5u l=615.4u b=0 ps=0.18u
xrin_nb ifbn s1bp 0 rppd w=0.5u l=615.4u b=0 ps=0.18u
xr21_pb x2bp s1bp 0 rppd w=2u l=775.7u b=0 ps=0.18u
xr21_nb x2bn s1bn 0 rppd w=2u l=775.7u b=0 ps=0.18u
xr12_pb t12p s2bn 0 rppd w=2u l=775.7u b=0 ps=0.18u
xr12_nb t12n s2bp 0 rppd w=2u l=775.7u b=0 ps=0.18u
xsummer_b x1bp x1bn x2bp x2bn tapbp tapbn sumbp sumbn 0 dabif_summer
xdac_b vdd 0 en ym ybm qm qbm s1bp s1bn tapbp tapbn dabif_dac
lopen_pb x1bp t12p 1e6
lopen_nb x1bn t12n 1e6
ctest_pb t12p test12p 1
ctest_nb t12n test12n 1
vtest_pb test12p 0 dc 0 ac 0.5
vtest_nb test12n 0 dc 0 ac 0.5 180
rif_pb mid ifbp 1k
rif_nb mid ifbn 1k
cwx1pb x1bp 0 15f
cwx1nb x1bn 0 15f
cwx2pb x2bp 0 15f
cwx2nb x2bn 0 15f
cws1pb s1bp 0 10f
cws1nb s1bn 0 10f
cws2pb s2bp 0 10f
cws2nb s2bn 0 10f

* Summer copies, each with its DAC tap and the comparator held in reset.
* S1 takes x1 and S2 takes x2 as AC through the 1 kOhm of an OTA output.
vclk_off clk_off 0 0
vx1_p x1_p 0 dc {vdd/2} ac 0.5
vx1_n x1_n 0 dc {vdd/2} ac 0.5 180
rx1_p x1_p x1sp 1k
rx1_n x1_n x1sn 1k
rx1_quiet_p mid x1qp 1k
rx1_quiet_n mid x1qn 1k
vx2_p x2_p 0 dc {vdd/2} ac 0.5
vx2_n x2_n 0 dc {vdd/2} ac 0.5 180
rx2_p x2_p x2sp 1k
rx2_n x2_n x2sn 1k
rx2_quiet_p mid x2qp 1k
rx2_quiet_n mid x2qn 1k
xsummer_s1 x1sp x1sn x2qp x2qn taps1p taps1n sums1p sums1n 0 dabif_summer
xdac_s1 vdd 0 en high low high low mid mid taps1p taps1n dabif_dac
xcomparator_s1 vdd 0 sums1p sums1n clk_off cs1q cs1qb dabif_comparator
xsummer_s2 x1qp x1qn x2sp x2sn taps2p taps2n sums2p sums2n 0 dabif_summer
xdac_s2 vdd 0 en high low high low mid mid taps2p taps2n dabif_dac
xcomparator_s2 vdd 0 sums2p sums2n clk_off cs2q cs2qb dabif_comparator
cws_s1p sums1p 0 5f
cws_s1n sums1n 0 5f
cws_s2p sums2p 0 5f
cws_s2n sums2n 0 5f
cwt_s1p taps1p 0 5f
cwt_s1n taps1n 0 5f
cwt_s2p taps2p 0 5f
cwt_s2n taps2n 0 5f

* Shunt every node with 1 TOhm, as in the notch rig
.option rshunt=1e12

.control

* Integrator transfers at 1 MHz, summer weights at 10 kHz and the node pole
* near 4.19 MHz, from one sweep
ac lin 420 10k 4.2meg
let h21 = (v(x1ap) - v(x1an)) / (v(test21p) - v(test21n))
let h12 = (v(x2bp) - v(x2bn)) / (v(test12p) - v(test12n))
let weight1 = (v(sums1p) - v(sums1n)) / (v(x1_p) - v(x1_n))
let weight2 = (v(sums2p) - v(sums2n)) / (v(x2_p) - v(x2_n))
let h21_real = real(h21)
let h21_imag = imag(h21)
let h12_real = real(h12)
let h12_imag = imag(h12)
let weight1_real = real(weight1)
let weight1_imag = imag(weight1)
let weight2_real = real(weight2)
let weight2_imag = imag(weight2)
meas ac h21_re find h21_real at=1meg
meas ac h21_im find h21_imag at=1meg
meas ac h12_re find h12_real at=1meg
meas ac h12_im find h12_imag at=1meg
meas ac k1_re find weight1_real at=10k
meas ac k2_re find weight2_real at=10k
meas ac pole1_re find weight1_real at=4.19meg
meas ac pole1_im find weight1_imag at=4.19meg
meas ac pole2_re find weight2_real at=4.19meg
meas ac pole2_im find weight2_imag at=4.19meg

* Integrator 1 from the IF input
alter vtest_pa acmag=0
alter vtest_na acmag=0
alter vif_pa acmag=0.5
alter vif_na acmag=0.5
ac lin 1 1meg 1meg
let hin = (v(x1ap) - v(x1an)) / (v(if_pa) - v(if_na))
let hin_re = real(hin)
let hin_im = imag(hin)
print hin_re hin_im

* Output noise of integrator 1 over the channel
noise v(x1ap, x1an) vif_pa lin 11 0.95meg 1.05meg
print onoise_total
.endc
.end
