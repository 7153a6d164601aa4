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
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CFP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=SP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=GFP}
T {AC coupling, 1.9 pF against about 0.15 pF at the gate (0.6 dB lost)} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CFN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=SN}
C {lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=GFN}
T {equal to CFP} 470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RFP w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l5 sig_type=std_logic lab=GFP}
C {lab_pin.sym} 840 30 0 1 {name=l6 sig_type=std_logic lab=VGF}
T {gate bias, 2.6 kohm. At 5 kohm, with RGT at 5 kohm, the common-mode step of SP and SN at enable recovered through both with about 30 ns and LOP settled 190 ns after EN at ss_hot; now the common mode recovers with about 10 ns. It loads SP by about 0.4 dB, and its noise at the gate is under 1 nV/sqrt(Hz)} 890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RFN w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 sig_type=std_logic lab=GFN}
C {lab_pin.sym} 1260 30 0 1 {name=l8 sig_type=std_logic lab=VGF}
T {equal to RFP} 1310 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MFP l=0.13u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=2.16e-11 ad=1.92e-11 ps=0.0001494 pd=0.0001328
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l10 sig_type=std_logic lab=GFP}
C {lab_pin.sym} 1700 30 0 1 {name=l11 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 1700 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {follower, wide for gm at 2.9 mA} 1730 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MFN l=0.13u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=2.16e-11 ad=1.92e-11 ps=0.0001494 pd=0.0001328
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l14 sig_type=std_logic lab=GFN}
C {lab_pin.sym} 2120 30 0 1 {name=l15 sig_type=std_logic lab=LON}
C {lab_pin.sym} 2120 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {follower, equal to MFP} 2150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MKP l=0.5u w=300u ng=150 m=1 model=sg13_lv_nmos spiceprefix=X as=4.56e-11 ad=4.5e-11 ps=0.0003496 pd=0.000345
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=LOP}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {2.9 mA sink at tt, 30 NBIAS units} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MKN l=0.5u w=300u ng=150 m=1 model=sg13_lv_nmos spiceprefix=X as=4.56e-11 ad=4.5e-11 ps=0.0003496 pd=0.000345
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 190 0 1 {name=l21 sig_type=std_logic lab=LON}
C {lab_pin.sym} 400 220 0 0 {name=l22 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 440 250 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 220 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {2.9 mA sink at tt, 30 NBIAS units} 470 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=RGT w=2e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 190 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 250 0 1 {name=l26 sig_type=std_logic lab=VGF}
T {VGF about 0.12 V below VDD. The sinks keep 0.12 V of margin at ss_hot, and the gates peak below 1.42 V at ff_cold.} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MGC l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.8e-12 ad=1.2e-12 ps=1.38e-05 pd=9.2e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 190 0 1 {name=l27 sig_type=std_logic lab=VGF}
C {lab_pin.sym} 1240 220 0 0 {name=l28 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1280 250 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 220 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {four fifths of an NBIAS unit through RGT (1.3 kohm), the same drop as before at a quarter of the resistance} 1310 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 220 0 0 {name=CGF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 190 0 1 {name=l31 sig_type=std_logic lab=VGF}
C {lab_pin.sym} 1680 250 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {decoupling of the common gate bias} 1730 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 220 0 0 {name=CWGFP model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2100 190 0 1 {name=l33 sig_type=std_logic lab=GFP}
C {lab_pin.sym} 2100 250 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {bottom plate of CFP and wire} 2150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=CWGFN model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l35 sig_type=std_logic lab=GFN}
C {lab_pin.sym} 0 470 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {bottom plate of CFN and wire} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 440 0 0 {name=CWVGF model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l37 sig_type=std_logic lab=VGF}
C {lab_pin.sym} 420 470 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {estimated wire load} 470 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 440 0 0 {name=CWLOP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 840 410 0 1 {name=l39 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 840 470 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {estimated wire load and pad} 890 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 440 0 0 {name=CWLON model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1260 410 0 1 {name=l41 sig_type=std_logic lab=LON}
C {lab_pin.sym} 1260 470 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {estimated wire load and pad} 1310 380 0 0 0.2 0.2 {}
