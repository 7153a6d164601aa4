bohx2 power-up calibration with the search logic
.include ../spice/bohx2.spice
.include ../spice/bohx2_det.spice
.include include/fixture.sp
.include include/rf_source.sp
.include include/clock.sp
.include include/search_logic.sp

* enable steps up at en_time with the supplies up
.param en_time=20n
Venable en_src 0 pwl(0 0 {en_time} 0 {en_time+100p} {vdd})
Renable en_src EN 100

.save v(lop) v(lon) v(rf_src) v(done) v(en) v(por_n) v(vdd) v(det_en)

.control
set wr_singlescale
set wr_vecnames

* DONE near 905 ns, then the hold transition and its windows
tran 5p 1.05u 0 10p
wrdata enable.txt v(lop) v(lon) v(rf_src) v(done) v(en) v(por_n) v(det_en)

.endc
.end
