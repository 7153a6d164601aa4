v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=RFIN}
C {opin.sym} -400 160 0 0 {name=p5 lab=V1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=NBIAS}
T {Resistive-feedback inverter match at a current set by the constant-gm reference} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=95u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X as=1.5e-11 ad=1.5e-11 ps=0.000106 pd=0.000106
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=V1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=NS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {gm for 50 ohm input with RF; self-biased through RF at its own VGS for the current that MP1 forces} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1 l=0.13u w=190u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X as=3e-11 ad=2.85e-11 ps=0.000212 pd=0.0002014
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=V1}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=GPM}
C {lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {current source at 19 times MPR, about 3 mA at tt; its gate is AC-coupled to RFIN, so it adds its gm} 470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MEN l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X as=1.95e-11 ad=1.8e-11 ps=0.0001378 pd=0.0001272
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=NS}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {footer, cuts the current when EN is low} 890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RF w=4e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l13 sig_type=std_logic lab=V1}
C {lab_pin.sym} 1260 30 0 1 {name=l14 sig_type=std_logic lab=RFIN}
T {feedback resistor, sets Rin and the gain} 1310 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 0 0 0 {name=CWV1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l15 sig_type=std_logic lab=V1}
C {lab_pin.sym} 1680 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {estimated wire load} 1730 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CWRFIN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 2100 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {estimated wire load} 2150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 220 0 0 {name=CWNS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l19 sig_type=std_logic lab=NS}
C {lab_pin.sym} 0 250 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {estimated wire load} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 220 0 0 {name=CPM model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l21 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 420 250 0 1 {name=l22 sig_type=std_logic lab=GPM}
T {3 pF, about seven times the gate of MP1} 470 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=RPM w=0.5e-6 l=3.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 190 0 1 {name=l23 sig_type=std_logic lab=GPM}
C {lab_pin.sym} 840 250 0 1 {name=l24 sig_type=std_logic lab=VPM}
T {2 kohm, corner near 25 MHz; settles within the start-up (tau 7 ns)} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=MPR l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.5e-12 ad=1.5e-12 ps=1.1e-05 pd=1.1e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 250 0 1 {name=l25 sig_type=std_logic lab=VPM}
C {lab_pin.sym} 1240 220 0 0 {name=l26 sig_type=std_logic lab=VPM}
C {lab_pin.sym} 1280 190 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {replica diode of MP1 at its finger width, 1/19 of its current} 1310 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=MNR l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=2.4e-12 ad=2.4e-12 ps=2e-05 pd=2e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 190 0 1 {name=l29 sig_type=std_logic lab=VPM}
C {lab_pin.sym} 1660 220 0 0 {name=l30 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1700 250 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {1.6 times the NBIAS diode, about 155 uA at tt; off with NBIAS in power-down} 1730 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 220 0 0 {name=CWGPM model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2100 190 0 1 {name=l33 sig_type=std_logic lab=GPM}
C {lab_pin.sym} 2100 250 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {bottom plate of CPM and wiring} 2150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 440 0 0 {name=CWVPM model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l35 sig_type=std_logic lab=VPM}
C {lab_pin.sym} 420 470 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {estimated wire load} 470 380 0 0 0.2 0.2 {}
