v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSSD}
C {ipin.sym} -400 160 0 0 {name=p5 lab=EN}
C {opin.sym} -400 200 0 0 {name=p6 lab=POR_N}
C {opin.sym} -400 240 0 0 {name=p7 lab=NBIAS}
C {opin.sym} -400 280 0 0 {name=p8 lab=PBIAS}
C {iopin.sym} -400 320 0 0 {name=p9 lab=IDET}
T {Constant-gm reference, start-up, enable, run flag (POR_N)
NBIAS unit: sg13_lv_nmos w=2u l=0.5u, 20 uA
PBIAS unit: sg13_lv_pmos w=4u l=0.5u, 20 uA} -400 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6e-13 ad=6e-13 ps=4.6e-06 pd=4.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=NR}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NR}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {reference diode, one NBIAS unit at 20 uA} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MR2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.8e-12 ad=1.2e-12 ps=1.38e-05 pd=9.2e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=PR}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=NR}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=RSX}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {K = 4 for the constant-gm loop} 470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RS w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l9 sig_type=std_logic lab=RSX}
C {lab_pin.sym} 840 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {sets 20 uA: gm of MR1 = 1/RS for K = 4} 890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MR3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.2e-12 ad=1.2e-12 ps=8.6e-06 pd=8.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 30 0 1 {name=l11 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {PMOS mirror of the reference} 1310 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MR4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.2e-12 ad=1.2e-12 ps=8.6e-06 pd=8.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 30 0 1 {name=l15 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {PMOS diode of the reference} 1730 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MST l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.5e-13 ad=1.5e-13 ps=1.6e-06 pd=1.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 1 {name=l19 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2080 0 0 0 {name=l20 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {start-up pull on PR, off once RUN is high} 2150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.5e-13 ad=1.5e-13 ps=1.6e-06 pd=1.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 250 0 1 {name=l23 sig_type=std_logic lab=KM}
C {lab_pin.sym} -20 220 0 0 {name=l24 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {NOR(ENB, RUN) makes KICK} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MK2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.5e-13 ad=1.5e-13 ps=1.6e-06 pd=1.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 250 0 1 {name=l27 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 400 220 0 0 {name=l28 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 440 190 0 1 {name=l29 sig_type=std_logic lab=KM}
C {lab_pin.sym} 440 220 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {NOR series device} 470 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=MK3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=9e-14 ad=9e-14 ps=1.2e-06 pd=1.2e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 190 0 1 {name=l31 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 820 220 0 0 {name=l32 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 250 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 220 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {NOR pull-down} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MK4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=9e-14 ad=9e-14 ps=1.2e-06 pd=1.2e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 190 0 1 {name=l35 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1240 220 0 0 {name=l36 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1280 250 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 220 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1310 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 220 0 0 {name=MS1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6e-13 ad=6e-13 ps=4.6e-06 pd=4.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 250 0 1 {name=l39 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1660 220 0 0 {name=l40 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1700 190 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 220 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {half the reference, MR4's length, so RUN stays high at the cold corners} 1730 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MS2 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.5e-14 ad=4.5e-14 ps=9e-07 pd=9e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 190 0 1 {name=l43 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 2080 220 0 0 {name=l44 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 250 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 220 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {weak pull-down, under 1 uA at ff_cold} 2150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.5e-13 ad=1.5e-13 ps=1.6e-06 pd=1.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 410 0 1 {name=l47 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -20 440 0 0 {name=l48 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 470 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {RUN low in power-down} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MO1 l=0.5u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=3.6e-12 ad=3.6e-12 ps=2.58e-05 pd=2.58e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 470 0 1 {name=l51 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 400 440 0 0 {name=l52 sig_type=std_logic lab=PR}
C {lab_pin.sym} 440 410 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 440 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {100 uA into the NBIAS diode for fast settling} 470 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MO2 l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=1.8e-12 ad=1.8e-12 ps=1.38e-05 pd=1.38e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 410 0 1 {name=l55 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 820 440 0 0 {name=l56 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 860 470 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 440 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {NBIAS diode, five units} 890 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MO3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2e-12 ad=6e-13 ps=9.2e-06 pd=4.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 410 0 1 {name=l59 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1240 440 0 0 {name=l60 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1280 470 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 440 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {40 uA out of the PBIAS diode} 1310 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 440 0 0 {name=MO4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.4e-12 ad=1.2e-12 ps=1.72e-05 pd=8.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 470 0 1 {name=l63 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1660 440 0 0 {name=l64 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1700 410 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 440 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {PBIAS diode, two units} 1730 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=MO5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6e-13 ad=6e-13 ps=4.6e-06 pd=4.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 410 0 1 {name=l67 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 2080 440 0 0 {name=l68 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2120 470 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 440 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {detector reference sink, 20 uA} 2150 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CNB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l71 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 0 690 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {NBIAS decoupling} 50 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 660 0 0 {name=CPB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 690 0 1 {name=l74 sig_type=std_logic lab=PBIAS}
T {PBIAS decoupling} 470 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=MIEp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3e-13 ad=3e-13 ps=2.6e-06 pd=2.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 690 0 1 {name=l75 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 660 0 0 {name=l76 sig_type=std_logic lab=EN}
C {lab_pin.sym} 860 630 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 660 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {ENB for the pull switches} 890 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=MIEn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.5e-13 ad=1.5e-13 ps=1.6e-06 pd=1.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 630 0 1 {name=l79 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1240 660 0 0 {name=l80 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 690 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 660 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=ME1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6e-13 ad=6e-13 ps=4.6e-06 pd=4.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 630 0 1 {name=l83 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1660 660 0 0 {name=l84 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1700 690 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 660 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {NBIAS to VSS in power-down} 1730 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=ME2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3e-13 ad=3e-13 ps=2.6e-06 pd=2.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 630 0 1 {name=l87 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2080 660 0 0 {name=l88 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 690 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 660 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {reference off in power-down} 2150 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=ME3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6e-13 ad=6e-13 ps=4.6e-06 pd=4.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 910 0 1 {name=l91 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -20 880 0 0 {name=l92 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 850 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {PBIAS to VDD in power-down} 50 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=ME4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3e-13 ad=3e-13 ps=2.6e-06 pd=2.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 910 0 1 {name=l95 sig_type=std_logic lab=PR}
C {lab_pin.sym} 400 880 0 0 {name=l96 sig_type=std_logic lab=EN}
C {lab_pin.sym} 440 850 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 880 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {PR to VDD in power-down} 470 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=MPR1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3e-13 ad=3e-13 ps=2.6e-06 pd=2.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 910 0 1 {name=l99 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 820 880 0 0 {name=l100 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 860 850 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 880 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {POR_N: two stages on VDD, two on VDDD} 890 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 880 0 0 {name=MPR1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.5e-13 ad=1.5e-13 ps=1.6e-06 pd=1.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 850 0 1 {name=l103 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1240 880 0 0 {name=l104 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1280 910 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 880 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 880 0 0 {name=MPR2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3e-13 ad=3e-13 ps=2.6e-06 pd=2.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 910 0 1 {name=l107 sig_type=std_logic lab=RUNC}
C {lab_pin.sym} 1660 880 0 0 {name=l108 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1700 850 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 880 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MPR2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.5e-13 ad=1.5e-13 ps=1.6e-06 pd=1.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 850 0 1 {name=l111 sig_type=std_logic lab=RUNC}
C {lab_pin.sym} 2080 880 0 0 {name=l112 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 2120 910 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 880 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {logic inverter, small} 2150 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPR3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3e-13 ad=3e-13 ps=2.6e-06 pd=2.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1130 0 1 {name=l115 sig_type=std_logic lab=PORB}
C {lab_pin.sym} -20 1100 0 0 {name=l116 sig_type=std_logic lab=RUNC}
C {lab_pin.sym} 20 1070 0 1 {name=l117 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 1100 0 1 {name=l118 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=MPR3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.5e-13 ad=1.5e-13 ps=1.6e-06 pd=1.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1070 0 1 {name=l119 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 400 1100 0 0 {name=l120 sig_type=std_logic lab=RUNC}
C {lab_pin.sym} 440 1130 0 1 {name=l121 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 1100 0 1 {name=l122 sig_type=std_logic lab=VSSD}
T {logic inverter, small} 470 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=MPR4p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6e-13 ad=6e-13 ps=4.6e-06 pd=4.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1130 0 1 {name=l123 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 820 1100 0 0 {name=l124 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 860 1070 0 1 {name=l125 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 860 1100 0 1 {name=l126 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=MPR4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3e-13 ad=3e-13 ps=2.6e-06 pd=2.6e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1070 0 1 {name=l127 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 1240 1100 0 0 {name=l128 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 1280 1130 0 1 {name=l129 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1280 1100 0 1 {name=l130 sig_type=std_logic lab=VSSD}
T {logic inverter, small} 1310 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1100 0 0 {name=CWNBIAS model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1680 1070 0 1 {name=l131 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1680 1130 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {estimated wire load} 1730 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1100 0 0 {name=CWPBIAS model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 1070 0 1 {name=l133 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2100 1130 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {estimated wire load} 2150 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=CWNR model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1290 0 1 {name=l135 sig_type=std_logic lab=NR}
C {lab_pin.sym} 0 1350 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {estimated wire load} 50 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1320 0 0 {name=CWPR model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 1290 0 1 {name=l137 sig_type=std_logic lab=PR}
C {lab_pin.sym} 420 1350 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {estimated wire load} 470 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1320 0 0 {name=CWIDET model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 1290 0 1 {name=l139 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 840 1350 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {estimated wire load} 890 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1320 0 0 {name=CWPOR_N model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 1290 0 1 {name=l141 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 1260 1350 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {estimated wire load} 1310 1260 0 0 0.2 0.2 {}
