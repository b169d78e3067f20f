* DABIF bias start-up from a slow supply ramp
.include ../circuit/dabif_bias.sp

* ramp the supply with enable tied high
Vdd vdd 0 pwl(0 0 10u {vdd})
Ren vdd en 1k

* place the bias block
xbias vdd 0 en ib1 ib2 vcm ready dabif_bias

* load the outputs with OTA input diodes
Vib1 ib1 d1 0
xd1 d1 d1 0 0 sg13_lv_nmos w=2.4u l=2u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
Vib2 ib2 d2 0
xd2 d2 d2 0 0 sg13_lv_nmos w=2.4u l=2u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u

* load vcm with gate capacitance
Cvcm vcm 0 0.1p

* load ready with a flip-flop reset pin
xrn 0 ready 0 0 sg13_lv_nmos w=1.68u l=0.13u ng=1 as=0.57p ad=0.57p ps=4.04u pd=4.04u
xrp vdd ready vdd vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 as=0.43p ad=0.43p ps=3.2u pd=3.2u

.save v(vdd) v(ready) i(Vib1)
.tran 2n 60u

* find the supply at which ready rises, at the logic's threshold
.meas tran ready_vdd find v(vdd) when v(ready)={vdd/2} rise=1

* compare 2 us after the ramp with the end of a 60 us run
.meas tran ib_check find i(Vib1) at=12u
.meas tran ib_final avg i(Vib1) from=58u to=60u
.meas tran bias_error_pct param='abs(ib_check-ib_final)/abs(ib_final)*100'
.end
