bohx2 bias start-up
.include ../spice/bohx2.spice
.include ../spice/bohx2_det.spice
.include include/fixture.sp
.include include/codes_mid.sp
.include include/clock.sp

* no tone: the bias alone is judged
Vrf rf_src 0 0
Rrf rf_src rf_ac 50
Crf rf_ac RFIN 50p

* enable steps up at en_time, or follows the supply when ramp=1
.param en_time=20n det_on=1
Ven_step en_step 0 pwl(0 0 {en_time} 0 {en_time+100p} {vdd})
Benable en_src 0 v={ramp*v(vdd_pkg) + (1-ramp)*v(en_step)}
Renable en_src EN 100

.save v(xdut.nbias) v(xdut.pbias) v(xdut.xdet.pb) v(xdut.v1) v(xdut.sp) v(xdut.sn) v(lop) v(lon) v(por_n) v(vdd) v(vddd)

.control
set wr_singlescale
set wr_vecnames

* enable rising with the supplies up
tran 50p 400n

wrdata enable.txt v(xdut.nbias) v(xdut.pbias) v(xdut.xdet.pb) v(xdut.v1) v(xdut.sp) v(xdut.sn) v(lop) v(lon) v(por_n)

* supply ramp with enable tied high
alterparam ramp=1
reset
tran 50p 1.3u
wrdata ramp.txt v(xdut.nbias) v(xdut.pbias) v(xdut.xdet.pb) v(xdut.v1) v(xdut.sp) v(xdut.sn) v(lop) v(lon) v(por_n)
.endc
.end
