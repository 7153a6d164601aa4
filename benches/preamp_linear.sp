bohx2 preamp transfer after a parked auto-zero
* One preamp at its own bias, with a comparator on its outputs as in the detector. The preamp auto-zeroes with
* parked inputs for two clock cycles, then its input ramps slowly up and through zero to the other side, so that
* its output passes its whole swing; the post reads the output before each falling clock edge.
.include include/clock.sp

Vvdd VDD 0 {vdd}
Vvddd VDDD 0 {vdd_det}
Venable en_src 0 pwl(0 0 10n 0 10.1n {vdd})
Renable en_src EN 100
xbias VDD 0 VDDD 0 EN POR_N NBIAS PBIAS IDET bohx2_bias

* detector enabled 92 ns after EN, the bias settled; the quadrature block gives the preamps their bias PB
Vdet det_en_in 0 pwl(0 0 102.3n 0 102.4n {vdd_det})
xbdet DET_EN det_en_in VDDD 0 sg13g2_buf_1
xenb DET_ENB DET_EN VDDD 0 sg13g2_inv_1
Vv1 V1 0 {vdd/2}
xquad VDDD 0 V1 DET_EN DET_ENB IDET LI LQ PB bohx2_quad

* parked auto-zero over two cycles from the rising edge at 152 ns; no live store
Vaz az_in 0 pwl(0 0 152.3n 0 152.4n {vdd_det} 202.3n {vdd_det} 202.4n 0)
xbaz AZ az_in VDDD 0 sg13g2_buf_1
Vazl azl_in 0 0
xbazl AZL azl_in VDDD 0 sg13g2_buf_1

* input about the mixer common mode through the mixer's output resistance: 0 to +10 mV over 300 ns, then to
* -10 mV over 600 ns, 33 uV/ns, slow against the preamp's one-cycle settling
Vlevel level 0 pwl(0 0 210n 0 510n 10m 1110n -10m)
Binp inp_src 0 v={0.25*vdd_det + 0.5*v(level)}
Binn inn_src 0 v={0.25*vdd_det - 0.5*v(level)}
Rinp inp_src INP 1.5k
Rinn inn_src INN 1.5k
xpre VDDD 0 PB INP INN AZ OUTP OUTN DET_ENB AZL bohx2_preamp
xclk CLKG CLK DET_ENB VDDD 0 sg13g2_nor2_1
xcmp VDDD 0 CLKG OUTP OUTN CMP CMPB bohx2_strongarm

.save v(clk) v(level) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
tran 10p 1.11u 0 20p
wrdata transfer.txt v(level) v(outp) v(outn) v(clk)
.endc
.end
