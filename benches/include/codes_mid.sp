* mid code, detector off unless det_on=1, preamps parked whenever it is on, live auto-zero off

Vg0 g0_in 0 0
Vg1 g1_in 0 0
Vg2 g2_in 0 0
Vg3 g3_in 0 0
Vg4 g4_in 0 0
Vg5 g5_in 0 0
Vg6 g6_in 0 0
Vg7 g7_in 0 {vdd_det}
Vp0 p0_in 0 0
Vp1 p1_in 0 0
Vp2 p2_in 0 0
Vp3 p3_in 0 0
Vp4 p4_in 0 0
Vp5 p5_in 0 0
Vp6 p6_in 0 {vdd_det}
.param det_on=0
Vdet det_en_in 0 {vdd_det*det_on}
Vaz az_in 0 {vdd_det*det_on}
Vazl azl_in 0 0
