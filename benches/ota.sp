* DABIF OTA loop gain, CMFB loop gain, loaded gain and current
.include ../circuit/dabif_ota.sp
.include ../circuit/dabif_bias.sp

.param big_l=1e9 big_c=1

* supplies and references
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vhalf half 0 {vdd/2}
Ven en_src 0 {vdd}
Ren en_src en 1k
Rvcm half vcm 1k

* Bias currents from two bias blocks
* The blocks sit on their own supply, so that idd_ua stays the OTA's current.
* The second block's spare output is left open.
xbias1 vdd_bias 0 en bias1 bias2 vcm_bias1 ready1 dabif_bias
xbias2 vdd_bias 0 en bias3 spare vcm_bias2 ready2 dabif_bias
Vib1 bias1 ib1 0
Vib2 bias2 ib2 0
Vib3 bias3 ib3 0

* differential loop gain, loop opened at the inputs
x1 vdd1 0 inp1 inn1 outp1 outn1 vcm ib1 en dabif_ota
xcl1p outp1 0 cap_cmim w=36.5u l=36.5u
xcl1n outn1 0 cap_cmim w=36.5u l=36.5u
L1p outp1 inn1 {big_l}
L1n outn1 inp1 {big_l}
C1p acp inp1 {big_c}
C1n acn inn1 {big_c}
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180

* CMFB loop gain, loop opened between the sense node and the error-amplifier gate
x2 vdd2 0 inp2 inn2 outp2 outn2 vcm ib2 en cms2 cmg2 dabif_ota_core
xcl2p outp2 0 cap_cmim w=36.5u l=36.5u
xcl2n outn2 0 cap_cmim w=36.5u l=36.5u
L2p outp2 inn2 {big_l}
L2n outn2 inp2 {big_l}
C2p inp2 0 {big_c}
C2n inn2 0 {big_c}
L2c cms2 cmg2 {big_l}
C2c accm cmg2 {big_c}
Vaccm accm 0 dc 0 ac 1

* DC gain into the resistive load of the next stage
x3 vdd3 0 inp3 inn3 outp3 outn3 vcm ib3 en dabif_ota
R3p outp3 half 75k
R3n outn3 half 75k
L3p outp3 inn3 {big_l}
L3n outn3 inp3 {big_l}
C3p acp inp3 {big_c}
C3n acn inn3 {big_c}

.control
echo "dabif_ota: operating point"
op
let idd_ua = -i(Vdd1)*1e6
let ibias1_ua = i(Vib1)*1e6
let ibias2_ua = i(Vib2)*1e6
let ibias3_ua = i(Vib3)*1e6
print idd_ua ibias1_ua ibias2_ua ibias3_ua

echo "dabif_ota: loop gains"
ac dec 40 10 10g

* differential loop
let gain = v(outp1,outn1)/v(inp1,inn1)
let gain_mag = db(gain)
let gain_ph = 180/pi*cph(gain)
let ugf = -1
let ph_u = -180
meas ac ugf when gain_mag=0 fall=1
meas ac ph_u find gain_ph when gain_mag=0 fall=1
let ugf_mhz = ugf/1e6
let pm_deg = 180+ph_u

* CMFB loop, the returned signal is inverted
let loop_cm = -v(cms2)/v(cmg2)
let loop_cm_mag = db(loop_cm)
let loop_cm_ph = 180/pi*cph(loop_cm)
let ugf_cm = -1
let ph_cm = -180
meas ac ugf_cm when loop_cm_mag=0 fall=1
meas ac ph_cm find loop_cm_ph when loop_cm_mag=0 fall=1
let cmfb_ugf_mhz = ugf_cm/1e6
let cmfb_pm_deg = 180+ph_cm

* loaded gain at 100 Hz
let gain_load = db(v(outp3,outn3)/v(inp3,inn3))
let gain_lf = -1
meas ac gain_lf find gain_load at=100
let gain_db = gain_lf

print ugf_mhz
print pm_deg
print cmfb_ugf_mhz
print cmfb_pm_deg
print gain_db
.endc
.end
