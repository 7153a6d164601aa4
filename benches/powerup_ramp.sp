bohx2 power-up calibration from a supply ramp with enable tied high
.include ../spice/bohx2.spice
.include ../spice/bohx2_det.spice
.include include/fixture.sp
.include include/rf_source.sp
.include include/clock.sp
.include include/search_logic.sp

* both supplies ramp from zero over 200 ns, and EN follows the supply
.param ramp=1 ramp_time=200n
Benable en_src 0 v={v(vdd_pkg)}
Renable en_src EN 100

.save v(lop) v(lon) v(rf_src) v(done) v(en) v(por_n) v(vdd) v(det_en)

.control
set wr_singlescale
set wr_vecnames

* DONE near 1.03 us, then the hold transition and its windows
tran 5p 1.2u 0 10p
wrdata enable.txt v(lop) v(lon) v(rf_src) v(done) v(en) v(por_n) v(det_en)

.endc
.end
