bohx2 additive output noise
.include ../spice/bohx2.spice
.include ../spice/bohx2_det.spice
.include include/fixture.sp
.include include/codes_mid.sp
.include include/enable_high.sp
.include include/clock.sp

* 50 ohm tone source made noiseless, so that only the doubler's own noise is counted
Vrf rf_src 0 dc 0 sin(0 {rf_emf} {f_in}) ac 1
Rrf rf_src rf_ac 50 noisy=0
Crf rf_ac RFIN 50p


.control
set wr_singlescale
set wr_vecnames

* output noise density at the held bias point
noise v(lop,lon) vrf lin 1 2.45g 2.45g 1
setplot noise1
wrdata noise.txt onoise_spectrum

* carrier from a transient at -15 dBm
tran 5p 45n 0 10p
wrdata carrier.txt v(lop) v(lon)
.endc
.end
