v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=SN}
C {opin.sym} -400 160 0 0 {name=p5 lab=LOP}
C {opin.sym} -400 200 0 0 {name=p6 lab=LON}
C {ipin.sym} -400 240 0 0 {name=p7 lab=NBIAS}
T {Differential source-follower driver} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MFP l=0.13u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=1.62e-11 ad=1.44e-11 ps=0.0001134 pd=0.0001008
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {follower, gm near 1/50 ohm} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MFN l=0.13u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=1.62e-11 ad=1.44e-11 ps=0.0001134 pd=0.0001008
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=SN}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=LON}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {follower, equal to MFP} 470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MKP l=0.5u w=250u ng=125 m=1 model=sg13_lv_nmos spiceprefix=X as=3.78e-11 ad=3.78e-11 ps=0.0002898 pd=0.0002898
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {2.5 mA sink} 890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MKN l=0.5u w=250u ng=125 m=1 model=sg13_lv_nmos spiceprefix=X as=3.78e-11 ad=3.78e-11 ps=0.0002898 pd=0.0002898
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=LON}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {2.5 mA sink} 1310 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 0 0 0 {name=CWLOP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l17 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 1680 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {estimated wire load and pad} 1730 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CWLON model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 sig_type=std_logic lab=LON}
C {lab_pin.sym} 2100 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {estimated wire load and pad} 2150 -60 0 0 0.2 0.2 {}
