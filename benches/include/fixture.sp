* bohx2 bench fixture

* defaults for a run by hand; the corner's own values come later and win
.param vdd=1.2 vdd_det=1.2
.param rf_dbm=-15 f_in=1.225g
.param rf_emf={2*sqrt(2*50*1e-3*pwr(10, rf_dbm/10))}
.param ramp=0 ramp_time=1u

* supplies through package resistance and inductance, ramped from zero when ramp=1
Vvdd vdd_pkg 0 pwl(0 {vdd*(1-ramp)} {ramp_time} {vdd})
Rvdd vdd_pkg vdd_bond 0.1
Lvdd vdd_bond VDD 0.3n
Rvss 0 vss_bond 0.1
Lvss vss_bond VSS 0.3n
Vvddd vddd_pkg 0 pwl(0 {vdd_det*(1-ramp)} {ramp_time} {vdd_det})
Rvddd vddd_pkg vddd_bond 0.1
Lvddd vddd_bond VDDD 0.3n
Rvssd 0 vssd_bond 0.1
Lvssd vssd_bond VSSD 0.3n

* device under test
xdut VDD VSS VDDD VSSD RFIN LOP LON CLK EN POR_N CMPI CMPQ DET_EN AZ AZL
+ G0 G1 G2 G3 G4 G5 G6 G7 P0 P1 P2 P3 P4 P5 P6 bohx2

* 100 ohm differential load
Rload LOP LON 100

* logic drives codes through standard-cell buffers
xbg0 G0 g0_in VDDD VSSD sg13g2_buf_1
xbg1 G1 g1_in VDDD VSSD sg13g2_buf_1
xbg2 G2 g2_in VDDD VSSD sg13g2_buf_1
xbg3 G3 g3_in VDDD VSSD sg13g2_buf_1
xbg4 G4 g4_in VDDD VSSD sg13g2_buf_1
xbg5 G5 g5_in VDDD VSSD sg13g2_buf_1
xbg6 G6 g6_in VDDD VSSD sg13g2_buf_1
xbg7 G7 g7_in VDDD VSSD sg13g2_buf_1
xbp0 P0 p0_in VDDD VSSD sg13g2_buf_1
xbp1 P1 p1_in VDDD VSSD sg13g2_buf_1
xbp2 P2 p2_in VDDD VSSD sg13g2_buf_1
xbp3 P3 p3_in VDDD VSSD sg13g2_buf_1
xbp4 P4 p4_in VDDD VSSD sg13g2_buf_1
xbp5 P5 p5_in VDDD VSSD sg13g2_buf_1
xbp6 P6 p6_in VDDD VSSD sg13g2_buf_1
xbdet DET_EN det_en_in VDDD VSSD sg13g2_buf_1
xbaz AZ az_in VDDD VSSD sg13g2_buf_1
xbazl AZL azl_in VDDD VSSD sg13g2_buf_1

* logic inputs load the decisions and the reset
xlci cmpi_logic CMPI VDDD VSSD sg13g2_buf_1
xlcq cmpq_logic CMPQ VDDD VSSD sg13g2_buf_1
xlpor por_logic POR_N VDDD VSSD sg13g2_buf_1
