* DABIF bias enable and ready
.include ../circuit/dabif_bias.sp

* drive the supply and enable
Vdd vdd 0 {vdd}
Ven ens 0 pwl(0 0 2u 0 2.0001u {vdd})
Ren ens en 1k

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

.save v(en) v(ready) i(Vdd) i(Vib1)
.tran 1n 20u

* measure against the settled value at 19 us to 20 us
.meas tran t_en when v(en)={vdd/2} rise=1
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran ib_final avg i(Vib1) from=19u to=20u
.meas tran ib_ready find i(Vib1) when v(ready)={vdd/2} rise=1
.meas tran idd_on avg i(Vdd) from=19u to=20u
.meas tran idd_off avg i(Vdd) from=1u to=2u
.meas tran ready_us param='(t_ready-t_en)*1e6'
.meas tran ready_error_pct param='abs(ib_ready-ib_final)/abs(ib_final)*100'
.meas tran idd_ua param='-idd_on*1e6'
.meas tran idd_off_na param='-idd_off*1e9'
.end
