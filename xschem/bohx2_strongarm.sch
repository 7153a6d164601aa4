v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=INN}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=XCKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSSD}
T {local clock inverter} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=XCKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MTAIL l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=TS}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VDDD}
T {tail, on while CLK is high} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MIP l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VDDD}
T {16u/0.5u: 0.8 mV offset sigma, with enough gain ahead of the latch that its mismatch reaches the input at a fifth to a half of its value} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MIN l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MXP l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=6.8e-13 ps=9.36e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=VDDD}
T {cross-coupled PMOS, 4u/0.26u for matching} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MXN l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=6.8e-13 ps=9.36e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=ON}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MLP l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=6.8e-13 ps=9.36e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 270 0 0 {name=l29 sig_type=std_logic lab=OP}
C {lab_pin.sym} 400 300 0 0 {name=l30 sig_type=std_logic lab=ON}
C {lab_pin.sym} 440 330 0 0 {name=l31 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 300 0 0 {name=l32 sig_type=std_logic lab=VSSD}
T {cross-coupled NMOS, 4u/0.5u for matching. Longer PMOS here would slow the top of the latch and hand the decision to these devices} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=MLN l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=6.8e-13 ps=9.36e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 270 0 0 {name=l33 sig_type=std_logic lab=ON}
C {lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=OP}
C {lab_pin.sym} 860 330 0 0 {name=l35 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 860 300 0 0 {name=l36 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 270 0 0 {name=l37 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1240 300 0 0 {name=l38 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1280 330 0 0 {name=l39 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1280 300 0 0 {name=l40 sig_type=std_logic lab=VSSD}
T {reset low while CLK is low} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 270 0 0 {name=l41 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1660 300 0 0 {name=l42 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1700 330 0 0 {name=l43 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1700 300 0 0 {name=l44 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MRDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 270 0 0 {name=l45 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2080 300 0 0 {name=l46 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2120 330 0 0 {name=l47 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2120 300 0 0 {name=l48 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MRDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=QA}
C {lab_pin.sym} 400 600 0 0 {name=l54 sig_type=std_logic lab=ON}
C {lab_pin.sym} 440 570 0 0 {name=l55 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 440 600 0 0 {name=l56 sig_type=std_logic lab=VDDD}
T {NOR SR latch, holds while OP and ON are low} 480 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 600 0 0 {name=l58 sig_type=std_logic lab=QB}
C {lab_pin.sym} 860 570 0 0 {name=l59 sig_type=std_logic lab=QA}
C {lab_pin.sym} 860 600 0 0 {name=l60 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 570 0 0 {name=l61 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1240 600 0 0 {name=l62 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1280 630 0 0 {name=l63 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1280 600 0 0 {name=l64 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 570 0 0 {name=l65 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1660 600 0 0 {name=l66 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1700 630 0 0 {name=l67 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1700 600 0 0 {name=l68 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 630 0 0 {name=l69 sig_type=std_logic lab=QBA}
C {lab_pin.sym} 2080 600 0 0 {name=l70 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2120 570 0 0 {name=l71 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2120 600 0 0 {name=l72 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 930 0 0 {name=l73 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 870 0 0 {name=l75 sig_type=std_logic lab=QBA}
C {lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 870 0 0 {name=l77 sig_type=std_logic lab=QB}
C {lab_pin.sym} 400 900 0 0 {name=l78 sig_type=std_logic lab=OP}
C {lab_pin.sym} 440 930 0 0 {name=l79 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 900 0 0 {name=l80 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 900 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 870 0 0 {name=l81 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 900 0 0 {name=l82 sig_type=std_logic lab=Q}
C {lab_pin.sym} 860 930 0 0 {name=l83 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 860 900 0 0 {name=l84 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=XOP1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 870 0 0 {name=l85 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1240 900 0 0 {name=l86 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1280 930 0 0 {name=l87 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1280 900 0 0 {name=l88 sig_type=std_logic lab=VSSD}
T {output buffers} 1320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 900 0 0 {name=XOP1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 930 0 0 {name=l89 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1660 900 0 0 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1700 870 0 0 {name=l91 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1700 900 0 0 {name=l92 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=XOP2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 870 0 0 {name=l93 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2080 900 0 0 {name=l94 sig_type=std_logic lab=QI}
C {lab_pin.sym} 2120 930 0 0 {name=l95 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2120 900 0 0 {name=l96 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=XOP2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1230 0 0 {name=l97 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=QI}
C {lab_pin.sym} 20 1170 0 0 {name=l99 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=XON1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1170 0 0 {name=l101 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 400 1200 0 0 {name=l102 sig_type=std_logic lab=QB}
C {lab_pin.sym} 440 1230 0 0 {name=l103 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 1200 0 0 {name=l104 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=XON1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1230 0 0 {name=l105 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 820 1200 0 0 {name=l106 sig_type=std_logic lab=QB}
C {lab_pin.sym} 860 1170 0 0 {name=l107 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 860 1200 0 0 {name=l108 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=XON2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1170 0 0 {name=l109 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1240 1200 0 0 {name=l110 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1280 1230 0 0 {name=l111 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1280 1200 0 0 {name=l112 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=XON2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1230 0 0 {name=l113 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1660 1200 0 0 {name=l114 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1700 1170 0 0 {name=l115 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1700 1200 0 0 {name=l116 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=CWOP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l117 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2100 1230 0 0 {name=l118 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CWON model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l119 sig_type=std_logic lab=ON}
C {lab_pin.sym} 0 1530 0 0 {name=l120 sig_type=std_logic lab=VSSD}
