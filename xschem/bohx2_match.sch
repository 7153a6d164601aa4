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
T {Resistive-feedback inverter match, self-biased at about VDD/2} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=95u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X as=1.5e-11 ad=1.5e-11 ps=0.000106 pd=0.000106
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=V1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=NS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {gm for 50 ohm input with RF} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1 l=0.13u w=190u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X as=3e-11 ad=2.85e-11 ps=0.000212 pd=0.0002014
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=V1}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {twice MN1 for a trip point near VDD/2} 470 -60 0 0 0.2 0.2 {}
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
