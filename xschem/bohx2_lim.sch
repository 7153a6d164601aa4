v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 120 0 0 {name=p4 lab=DET_ENB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=IN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=DS}
C {ipin.sym} -400 240 0 0 {name=p7 lab=DSB}
C {opin.sym} -400 280 0 0 {name=p8 lab=LO}
C {opin.sym} -400 320 0 0 {name=p9 lab=LOB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MHEAD l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=1.53e-11 ad=1.36e-11 ps=9.612e-05 pd=8.544e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDD}
T {header, off in hold: the chain pulls low and stops; wide so the LO high level stays at VDDD} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CVL model=cap_cmim w=36.515u l=36.515u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VL}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=VSSD}
T {local decoupling of the gated rail} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CC model=cap_cmim w=8.165u l=8.165u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l7 sig_type=std_logic lab=G}
C {lab_pin.sym} 840 30 0 0 {name=l8 sig_type=std_logic lab=IN}
T {100 fF input coupling, about 12 fF of inverter gate behind it} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RFB w=0.5u l=97.035u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1260 30 0 0 {name=l10 sig_type=std_logic lab=G}
T {self-bias of the first inverter at its own trip point} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 0 0 0 {name=RB w=0.5u l=30.64u model=rhigh body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l11 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1680 30 0 0 {name=l12 sig_type=std_logic lab=G4}
T {servo injection at the trip point of X6, about 100 kohm of rhigh. G4 is sinusoidal at every corner, so a shift there moves the duty that X3 slices} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=X1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2080 0 0 0 {name=l14 sig_type=std_logic lab=G}
C {lab_pin.sym} 2120 30 0 0 {name=l15 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2120 0 0 0 {name=l16 sig_type=std_logic lab=VSSD}
T {input inverter, 2u/5u: gain at 1.2 GHz with a fanout of one} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=X1P l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=VL}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=X2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 270 0 0 {name=l21 sig_type=std_logic lab=N2}
C {lab_pin.sym} 400 300 0 0 {name=l22 sig_type=std_logic lab=G2}
C {lab_pin.sym} 440 330 0 0 {name=l23 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 300 0 0 {name=l24 sig_type=std_logic lab=VSSD}
T {six inverters before the drivers: each gains only 1.5 to 3 at 1.2 GHz in the slow corners} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=X2P l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 270 0 0 {name=l25 sig_type=std_logic lab=VL}
C {lab_pin.sym} 820 300 0 0 {name=l26 sig_type=std_logic lab=G2}
C {lab_pin.sym} 860 330 0 0 {name=l27 sig_type=std_logic lab=N2}
C {lab_pin.sym} 860 300 0 0 {name=l28 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=X5N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 270 0 0 {name=l29 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1240 300 0 0 {name=l30 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1280 330 0 0 {name=l31 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1280 300 0 0 {name=l32 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 300 0 0 {name=X5P l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 270 0 0 {name=l33 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1660 300 0 0 {name=l34 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1700 330 0 0 {name=l35 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1700 300 0 0 {name=l36 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=X6N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 270 0 0 {name=l37 sig_type=std_logic lab=N6}
C {lab_pin.sym} 2080 300 0 0 {name=l38 sig_type=std_logic lab=G4}
C {lab_pin.sym} 2120 330 0 0 {name=l39 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2120 300 0 0 {name=l40 sig_type=std_logic lab=VSSD}
T {taper 1.5 toward the drivers} 2160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=X6P l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.55e-12 ad=2.55e-12 ps=1.568e-05 pd=1.568e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l41 sig_type=std_logic lab=VL}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=G4}
C {lab_pin.sym} 20 630 0 0 {name=l43 sig_type=std_logic lab=N6}
C {lab_pin.sym} 20 600 0 0 {name=l44 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=X3N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 570 0 0 {name=l45 sig_type=std_logic lab=N3}
C {lab_pin.sym} 400 600 0 0 {name=l46 sig_type=std_logic lab=G5}
C {lab_pin.sym} 440 630 0 0 {name=l47 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 600 0 0 {name=l48 sig_type=std_logic lab=VSSD}
T {drives X4 and the pass gate} 480 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=X3P l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1e-12 ad=5.1e-12 ps=3.068e-05 pd=3.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 570 0 0 {name=l49 sig_type=std_logic lab=VL}
C {lab_pin.sym} 820 600 0 0 {name=l50 sig_type=std_logic lab=G5}
C {lab_pin.sym} 860 630 0 0 {name=l51 sig_type=std_logic lab=N3}
C {lab_pin.sym} 860 600 0 0 {name=l52 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=X4N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 570 0 0 {name=l53 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1240 600 0 0 {name=l54 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1280 630 0 0 {name=l55 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1280 600 0 0 {name=l56 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=X4P l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1e-12 ad=5.1e-12 ps=3.068e-05 pd=3.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 570 0 0 {name=l57 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1660 600 0 0 {name=l58 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1700 630 0 0 {name=l59 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1700 600 0 0 {name=l60 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=XLON l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 570 0 0 {name=l61 sig_type=std_logic lab=LO}
C {lab_pin.sym} 2080 600 0 0 {name=l62 sig_type=std_logic lab=N4}
C {lab_pin.sym} 2120 630 0 0 {name=l63 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2120 600 0 0 {name=l64 sig_type=std_logic lab=VSSD}
T {8u/20u: edges near 25 ps into two mixer gates} 2160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=XLOP l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 0 {name=l65 sig_type=std_logic lab=VL}
C {lab_pin.sym} -20 900 0 0 {name=l66 sig_type=std_logic lab=N4}
C {lab_pin.sym} 20 930 0 0 {name=l67 sig_type=std_logic lab=LO}
C {lab_pin.sym} 20 900 0 0 {name=l68 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=MTGN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 870 0 0 {name=l69 sig_type=std_logic lab=N3D}
C {lab_pin.sym} 400 900 0 0 {name=l70 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 440 930 0 0 {name=l71 sig_type=std_logic lab=N3}
C {lab_pin.sym} 440 900 0 0 {name=l72 sig_type=std_logic lab=VSSD}
T {pass gate stands in for X4, so LOB and LO leave at the same time} 480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 900 0 0 {name=MTGP l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 870 0 0 {name=l73 sig_type=std_logic lab=N3}
C {lab_pin.sym} 820 900 0 0 {name=l74 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 860 930 0 0 {name=l75 sig_type=std_logic lab=N3D}
C {lab_pin.sym} 860 900 0 0 {name=l76 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=XLOBN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 870 0 0 {name=l77 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 1240 900 0 0 {name=l78 sig_type=std_logic lab=N3D}
C {lab_pin.sym} 1280 930 0 0 {name=l79 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1280 900 0 0 {name=l80 sig_type=std_logic lab=VSSD}
T {same as XLO} 1320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 900 0 0 {name=XLOBP l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 870 0 0 {name=l81 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1660 900 0 0 {name=l82 sig_type=std_logic lab=N3D}
C {lab_pin.sym} 1700 930 0 0 {name=l83 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 1700 900 0 0 {name=l84 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=XKAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 870 0 0 {name=l85 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 2080 900 0 0 {name=l86 sig_type=std_logic lab=LO}
C {lab_pin.sym} 2120 930 0 0 {name=l87 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2120 900 0 0 {name=l88 sig_type=std_logic lab=VSSD}
T {cross-coupled pair at a quarter of the driver size pulls the LO and LOB edges together. At half size it held LO through weak cycles at ss_hot and skipped them} 2160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=XKAP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l89 sig_type=std_logic lab=VL}
C {lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=LO}
C {lab_pin.sym} 20 1230 0 0 {name=l91 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 20 1200 0 0 {name=l92 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=XKBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1170 0 0 {name=l93 sig_type=std_logic lab=LO}
C {lab_pin.sym} 400 1200 0 0 {name=l94 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 440 1230 0 0 {name=l95 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 1200 0 0 {name=l96 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=XKBP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1170 0 0 {name=l97 sig_type=std_logic lab=VL}
C {lab_pin.sym} 820 1200 0 0 {name=l98 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 860 1230 0 0 {name=l99 sig_type=std_logic lab=LO}
C {lab_pin.sym} 860 1200 0 0 {name=l100 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/rppd.sym} 1260 1200 0 0 {name=RLA w=0.5u l=77.572u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l101 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1260 1230 0 0 {name=l102 sig_type=std_logic lab=DS}
T {sense loads, 40 kohm: DS sits about 0.4 V below VDDD with the two 10 uA sense tails, which keeps MTL and the sense pair saturated} 1320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1200 0 0 {name=RLB w=0.5u l=77.572u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1170 0 0 {name=l103 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1680 1230 0 0 {name=l104 sig_type=std_logic lab=DSB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MNBP l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=1.36e-12 ps=1.736e-05 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1170 0 0 {name=l105 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2080 1200 0 0 {name=l106 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2120 1230 0 0 {name=l107 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2120 1200 0 0 {name=l108 sig_type=std_logic lab=VDDD}
T {10 uA from the detector bias} 2160 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNB l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72e-12 ad=1.36e-12 ps=1.736e-05 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 0 {name=l109 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 1500 0 0 {name=l110 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 1530 0 0 {name=l111 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 1500 0 0 {name=l112 sig_type=std_logic lab=VSSD}
T {NMOS bias for the amplifier, Vdsat near 0.12 V} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1500 0 0 {name=MTL l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1470 0 0 {name=l113 sig_type=std_logic lab=TL}
C {lab_pin.sym} 400 1500 0 0 {name=l114 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 1530 0 0 {name=l115 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 1500 0 0 {name=l116 sig_type=std_logic lab=VSSD}
T {20 uA tail} 480 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1500 0 0 {name=MIA l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72e-12 ad=1.36e-12 ps=1.736e-05 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1470 0 0 {name=l117 sig_type=std_logic lab=DA}
C {lab_pin.sym} 820 1500 0 0 {name=l118 sig_type=std_logic lab=DSB}
C {lab_pin.sym} 860 1530 0 0 {name=l119 sig_type=std_logic lab=TL}
C {lab_pin.sym} 860 1500 0 0 {name=l120 sig_type=std_logic lab=VSSD}
T {8u/1u input pair: 0.5 mV offset sigma, 0.06 % duty. DSB drives MIA because G4 to LO does not invert} 900 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1500 0 0 {name=MIB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72e-12 ad=1.36e-12 ps=1.736e-05 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1470 0 0 {name=l121 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1240 1500 0 0 {name=l122 sig_type=std_logic lab=DS}
C {lab_pin.sym} 1280 1530 0 0 {name=l123 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1280 1500 0 0 {name=l124 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1500 0 0 {name=MLA l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1470 0 0 {name=l125 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1660 1500 0 0 {name=l126 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1700 1530 0 0 {name=l127 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1700 1500 0 0 {name=l128 sig_type=std_logic lab=VDDD}
T {mirror load} 1740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MLB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1470 0 0 {name=l129 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2080 1500 0 0 {name=l130 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2120 1530 0 0 {name=l131 sig_type=std_logic lab=O1}
C {lab_pin.sym} 2120 1500 0 0 {name=l132 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MCS l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44e-12 ad=5.44e-12 ps=3.268e-05 pd=3.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1770 0 0 {name=l133 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 1800 0 0 {name=l134 sig_type=std_logic lab=O1}
C {lab_pin.sym} 20 1830 0 0 {name=l135 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 1800 0 0 {name=l136 sig_type=std_logic lab=VDDD}
T {second stage at twice the mirror current and width, so no systematic offset} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=MCSL l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1770 0 0 {name=l137 sig_type=std_logic lab=VB}
C {lab_pin.sym} 400 1800 0 0 {name=l138 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 1830 0 0 {name=l139 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 1800 0 0 {name=l140 sig_type=std_logic lab=VSSD}
T {20 uA second-stage load} 480 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1800 0 0 {name=RZ w=0.5u l=19.189u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1770 0 0 {name=l141 sig_type=std_logic lab=VB}
C {lab_pin.sym} 840 1830 0 0 {name=l142 sig_type=std_logic lab=CZ}
T {moves the Miller zero to the left half plane} 900 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1800 0 0 {name=CM model=cap_cmim w=9.129u l=9.129u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 0 {name=l143 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 1260 1830 0 0 {name=l144 sig_type=std_logic lab=O1}
T {125 fF Miller capacitor, the dominant pole of the servo. Larger values left VB slewing 100 ns after enable} 1320 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1800 0 0 {name=CVB model=cap_cmim w=9.129u l=9.129u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 0 {name=l145 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1680 1830 0 0 {name=l146 sig_type=std_logic lab=VSSD}
T {equal to CM: halves the kick on VB when O1 falls at enable} 1740 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MENN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1770 0 0 {name=l147 sig_type=std_logic lab=ENL}
C {lab_pin.sym} 2080 1800 0 0 {name=l148 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 2120 1830 0 0 {name=l149 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2120 1800 0 0 {name=l150 sig_type=std_logic lab=VSSD}
T {local enable, low in hold} 2160 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MENP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2070 0 0 {name=l151 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 2100 0 0 {name=l152 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 20 2130 0 0 {name=l153 sig_type=std_logic lab=ENL}
C {lab_pin.sym} 20 2100 0 0 {name=l154 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2100 0 0 {name=MRO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 2070 0 0 {name=l155 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 400 2100 0 0 {name=l156 sig_type=std_logic lab=ENL}
C {lab_pin.sym} 440 2130 0 0 {name=l157 sig_type=std_logic lab=O1}
C {lab_pin.sym} 440 2100 0 0 {name=l158 sig_type=std_logic lab=VDDD}
T {hold O1 at VDDD, so MCS is off in hold} 480 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2100 0 0 {name=MRV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 2070 0 0 {name=l159 sig_type=std_logic lab=VB}
C {lab_pin.sym} 820 2100 0 0 {name=l160 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 860 2130 0 0 {name=l161 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 860 2100 0 0 {name=l162 sig_type=std_logic lab=VSSD}
T {hold VB at VSSD, so RB carries no current in hold; VB rises with the loop after enable} 900 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2100 0 0 {name=CWLO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 2070 0 0 {name=l163 sig_type=std_logic lab=LO}
C {lab_pin.sym} 1260 2130 0 0 {name=l164 sig_type=std_logic lab=VSSD}
T {route to the mixer} 1320 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2100 0 0 {name=CWLOB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 2070 0 0 {name=l165 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 1680 2130 0 0 {name=l166 sig_type=std_logic lab=VSSD}
T {route to the mixer} 1740 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2100 0 0 {name=CWG model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 0 {name=l167 sig_type=std_logic lab=G}
C {lab_pin.sym} 2100 2130 0 0 {name=l168 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CWDS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l169 sig_type=std_logic lab=DS}
C {lab_pin.sym} 0 2430 0 0 {name=l170 sig_type=std_logic lab=VSSD}
T {sense route from the mixer} 60 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2400 0 0 {name=CWDSB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l171 sig_type=std_logic lab=DSB}
C {lab_pin.sym} 420 2430 0 0 {name=l172 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cmim.sym} 840 2400 0 0 {name=CC2 model=cap_cmim w=8.165u l=8.165u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2370 0 0 {name=l173 sig_type=std_logic lab=G2}
C {lab_pin.sym} 840 2430 0 0 {name=l174 sig_type=std_logic lab=N1}
T {100 fF stage coupling, so no DC offset builds up along the chain} 900 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2400 0 0 {name=RFB2 w=0.5u l=96.15u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2370 0 0 {name=l175 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1260 2430 0 0 {name=l176 sig_type=std_logic lab=G2}
T {50 kohm self-bias of X2 at its own trip point} 1320 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2400 0 0 {name=CC3 model=cap_cmim w=8.165u l=8.165u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2370 0 0 {name=l177 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1680 2430 0 0 {name=l178 sig_type=std_logic lab=N2}
T {same as CC2} 1740 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2400 0 0 {name=RFB3 w=0.5u l=96.15u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2370 0 0 {name=l179 sig_type=std_logic lab=N5}
C {lab_pin.sym} 2100 2430 0 0 {name=l180 sig_type=std_logic lab=G3}
T {same as RFB2} 2160 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=CC4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l181 sig_type=std_logic lab=G4}
C {lab_pin.sym} 0 2730 0 0 {name=l182 sig_type=std_logic lab=N5}
T {150 fF, X6 is 1.5 times wider} 60 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2700 0 0 {name=RFB4 w=0.5u l=96.15u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2670 0 0 {name=l183 sig_type=std_logic lab=N6}
C {lab_pin.sym} 420 2730 0 0 {name=l184 sig_type=std_logic lab=G4}
T {same as RFB2} 480 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2700 0 0 {name=CC5 model=cap_cmim w=14.14u l=14.14u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2670 0 0 {name=l185 sig_type=std_logic lab=G5}
C {lab_pin.sym} 840 2730 0 0 {name=l186 sig_type=std_logic lab=N6}
T {300 fF into the X3 gates, so X3 slices N6 at its own trip point} 900 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2700 0 0 {name=RFB5 w=0.5u l=96.15u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2670 0 0 {name=l187 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1260 2730 0 0 {name=l188 sig_type=std_logic lab=G5}
T {same as RFB2} 1320 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2700 0 0 {name=MVLOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 2670 0 0 {name=l189 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1660 2700 0 0 {name=l190 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 1700 2730 0 0 {name=l191 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1700 2700 0 0 {name=l192 sig_type=std_logic lab=VSSD}
T {holds VL at VSSD in hold} 1740 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2700 0 0 {name=MNBOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 2670 0 0 {name=l193 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2080 2700 0 0 {name=l194 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 2120 2730 0 0 {name=l195 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2120 2700 0 0 {name=l196 sig_type=std_logic lab=VSSD}
T {holds NB at VSSD in hold} 2160 2640 0 0 0.2 0.2 {}
