v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=INN}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT1 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=2.72e-12 ps=2.34e-05 pd=1.872e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDD}
T {tail, 10 uA a finger} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M1P l=2u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44e-11 ad=5.1e-11 ps=0.0003309 pd=0.0003102 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=S1}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=S1}
T {600 um2 per side: 0.09 mV offset sigma, 0.28 % of 150 mV at 3 sigma} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M1N l=2u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44e-11 ad=5.1e-11 ps=0.0003309 pd=0.0003102 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=S1}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=S1}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RL1P w=1u l=57.768u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l13 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1260 30 0 0 {name=l14 sig_type=std_logic lab=VSSD}
T {15000 ohm: 0.6 V drop at 40 uA, stage gain about 10} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RL1N w=1u l=57.768u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l15 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1680 30 0 0 {name=l16 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MT2 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=2.72e-12 ps=2.34e-05 pd=1.872e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 30 0 0 {name=l17 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2080 0 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2120 -30 0 0 {name=l19 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2120 0 0 0 {name=l20 sig_type=std_logic lab=VDDD}
T {tail, 10 uA a finger} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M2P l=0.3u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-11 ad=1.36e-11 ps=0.0001034 pd=8.272e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=S2}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=S2}
T {80u/0.3u in weak inversion for gain; its offset is divided by stage 1} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=M2N l=0.3u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-11 ad=1.36e-11 ps=0.0001034 pd=8.272e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 330 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 300 0 0 {name=l26 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 440 270 0 0 {name=l27 sig_type=std_logic lab=S2}
C {lab_pin.sym} 440 300 0 0 {name=l28 sig_type=std_logic lab=S2}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=RL2P w=1u l=57.768u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 270 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 840 330 0 0 {name=l30 sig_type=std_logic lab=VSSD}
T {15000 ohm: output common mode 0.6 V for a PMOS comparator} 900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 300 0 0 {name=RL2N w=1u l=57.768u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 270 0 0 {name=l31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1260 330 0 0 {name=l32 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1680 300 0 0 {name=CWD1P model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 270 0 0 {name=l33 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1680 330 0 0 {name=l34 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 2100 300 0 0 {name=CWD1N model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l35 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 2100 330 0 0 {name=l36 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWOP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 630 0 0 {name=l38 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 420 600 0 0 {name=CWON model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l39 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 630 0 0 {name=l40 sig_type=std_logic lab=VSSD}
