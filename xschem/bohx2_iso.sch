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
C {ipin.sym} -400 160 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=INN}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUTP}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUTN}
T {Isolation stage for the mixers} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=GP}
T {96 fF coupling. The bottom plate faces
the gate, so SP sees its parasitic only
through CCP.} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CCN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=GN}
C {sg13g2_pr/rhigh.sym} 840 0 0 0 {name=RGP w=0.5u l=18u model=rhigh body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=VDDD}
T {About 60 kohm to VDDD, 6 ns with CCP. SP
itself sits at 0.57 to 0.93 V over the
corners, which would leave the sink no
headroom.} 900 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 0 0 0 {name=RGN w=0.5u l=18u model=rhigh body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1260 30 0 0 {name=l8 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MFP l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=9.36e-06 pd=9.36e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 -30 0 0 {name=l9 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1660 0 0 0 {name=l10 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1700 30 0 0 {name=l11 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1700 0 0 0 {name=l12 sig_type=std_logic lab=VSSD}
T {Followers, because the source follows
the gate and hides most of Cgs. A pair
would load SP with its whole Cgs and
Miller Cgd. A wider device buys little
gain, since body effect and the mixers'
550 ohm load cap it, while Cgs grows. At
6 um the load on SP is about 7 fF a side
and the gain 0.52 to 0.57 at 2.45 GHz.} 1740 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MFN l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=9.36e-06 pd=9.36e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2080 0 0 0 {name=l14 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2120 30 0 0 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2120 0 0 0 {name=l16 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MKP l=0.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X as=1.428e-11 ad=1.224e-11 ps=8.876e-05 pd=7.608e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=VSSD}
T {480 uA sink, 12 units} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MKN l=0.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X as=1.428e-11 ad=1.224e-11 ps=8.876e-05 pd=7.608e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 270 0 0 {name=l21 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 300 0 0 {name=l22 sig_type=std_logic lab=NG}
C {lab_pin.sym} 440 330 0 0 {name=l23 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 300 0 0 {name=l24 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=MDIODE l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 270 0 0 {name=l25 sig_type=std_logic lab=NG}
C {lab_pin.sym} 820 300 0 0 {name=l26 sig_type=std_logic lab=NG}
C {lab_pin.sym} 860 330 0 0 {name=l27 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 860 300 0 0 {name=l28 sig_type=std_logic lab=VSSD}
T {sink mirror, one unit, 6u so that the sinks keep their margin at 1.08 V and 105 C} 900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 300 0 0 {name=MREF l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-12 ad=5.44e-12 ps=4.34e-05 pd=3.472e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 270 0 0 {name=l29 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1240 300 0 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 330 0 0 {name=l31 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1280 300 0 0 {name=l32 sig_type=std_logic lab=VDDD}
T {40 uA from PB} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 270 0 0 {name=l33 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1660 300 0 0 {name=l34 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 1700 330 0 0 {name=l35 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1700 300 0 0 {name=l36 sig_type=std_logic lab=VSSD}
T {Turns the sinks off in hold, when PB
goes to VDDD. The load on SP then rises
by only 0.4 to 0.7 fF a side, equal on
both, while a stage left on would draw
about 1 mA against 10 uA for the
detector off.} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 300 0 0 {name=CWGP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l37 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2100 330 0 0 {name=l38 sig_type=std_logic lab=VSSD}
T {bottom plate of CCP, which the MIM model
leaves out} 2160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWGN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l39 sig_type=std_logic lab=GN}
C {lab_pin.sym} 0 630 0 0 {name=l40 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 420 600 0 0 {name=CWOP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 630 0 0 {name=l42 sig_type=std_logic lab=VSSD}
T {route to both mixers} 480 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=CWON model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 570 0 0 {name=l43 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 840 630 0 0 {name=l44 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1260 600 0 0 {name=CWNG model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l45 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1260 630 0 0 {name=l46 sig_type=std_logic lab=VSSD}
T {estimated wire load} 1320 540 0 0 0.2 0.2 {}
