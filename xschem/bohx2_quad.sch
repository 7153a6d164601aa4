v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -400 80 0 0 {name=p3 lab=V1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=DET_EN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=DET_ENB}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IDET}
C {opin.sym} -400 240 0 0 {name=p7 lab=I}
C {opin.sym} -400 280 0 0 {name=p8 lab=Q}
C {opin.sym} -400 320 0 0 {name=p9 lab=PB}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RI w=1u l=5.55u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=V1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=I}
T {R of the RC leg, about 1.5 kohm: wRC = 0.49 at 1.225 GHz turns both LO phases ahead, so that each detector axis lines up with one trim} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CI model=cap_cmim w=5.373u l=5.373u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=I}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=VSSD}
T {43.3 fF, equal to CQ so that I and Q stay 90 deg apart under equal loads; bottom plate to VSSD} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CQ model=cap_cmim w=5.373u l=5.373u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=V1}
T {43.3 fF series C of the CR leg; bottom plate on V1, which the match drives} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RQ w=1u l=5.55u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1260 30 0 0 {name=l8 sig_type=std_logic lab=VSSD}
T {equal to RI} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 0 0 0 {name=CWI model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l9 sig_type=std_logic lab=I}
C {lab_pin.sym} 1680 30 0 0 {name=l10 sig_type=std_logic lab=VSSD}
T {route to limiter I} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CWQ model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2100 30 0 0 {name=l12 sig_type=std_logic lab=VSSD}
T {route to limiter Q} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MDIODE l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=2.72e-12 ps=2.34e-05 pd=1.872e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 270 0 0 {name=l15 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=VDDD}
T {IDET diode, 20 uA. 16u/0.5u, so that every PB mirror has a Vdsat near 0.15 V and keeps 50 mV of margin at 1.08 V} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MSWITCH l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=6.8e-13 ps=9.36e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 330 0 0 {name=l17 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 400 300 0 0 {name=l18 sig_type=std_logic lab=DET_EN}
C {lab_pin.sym} 440 270 0 0 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 300 0 0 {name=l20 sig_type=std_logic lab=VSSD}
T {opens the IDET path in hold; NMOS at the low end, where its gate drive is the whole supply} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=MPULLUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 330 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 300 0 0 {name=l22 sig_type=std_logic lab=DET_EN}
C {lab_pin.sym} 860 270 0 0 {name=l23 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 860 300 0 0 {name=l24 sig_type=std_logic lab=VDDD}
T {ties PB to VDDD in hold, so every detector mirror is off} 900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 300 0 0 {name=CWPB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1260 330 0 0 {name=l26 sig_type=std_logic lab=VDDD}
T {PB route to six mirrors} 1320 240 0 0 0.2 0.2 {}
