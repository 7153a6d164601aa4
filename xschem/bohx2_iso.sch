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
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=VGB}
T {About 60 kohm to VGB, 6 ns with CCP. SP itself sits at 0.57 to 0.93 V over the corners, which would leave the sink no headroom} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 0 0 0 {name=RGN w=0.5u l=18u model=rhigh body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1260 30 0 0 {name=l8 sig_type=std_logic lab=VGB}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MKP l=0.5u w=144u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X as=2.652e-11 ad=2.448e-11 ps=1.6484e-04 pd=1.5216e-04 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=VSSD}
T {480 uA sink, 24 units of 6u/0.5u} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MKN l=0.5u w=144u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X as=2.652e-11 ad=2.448e-11 ps=1.6484e-04 pd=1.5216e-04 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 270 0 0 {name=l21 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 300 0 0 {name=l22 sig_type=std_logic lab=NG}
C {lab_pin.sym} 440 330 0 0 {name=l23 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 300 0 0 {name=l24 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=MDIODE l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-12 ad=2.04e-12 ps=2.536e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 270 0 0 {name=l25 sig_type=std_logic lab=NG}
C {lab_pin.sym} 820 300 0 0 {name=l26 sig_type=std_logic lab=NG}
C {lab_pin.sym} 860 330 0 0 {name=l27 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 860 300 0 0 {name=l28 sig_type=std_logic lab=VSSD}
T {sink mirror, two units: 20 uA a unit keeps the sinks near 0.15 V of Vdsat, so that they keep their margin at 1.08 V and 105 C with the gate bias below VDDD} 900 240 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MGBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 570 0 0 {name=l47 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1660 600 0 0 {name=l48 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 1700 630 0 0 {name=l49 sig_type=std_logic lab=VGT}
C {lab_pin.sym} 1700 600 0 0 {name=l50 sig_type=std_logic lab=VDDD}
T {divider supply while the detector runs; about 1 kohm, a small part of the divider} 1740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MGBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 570 0 0 {name=l51 sig_type=std_logic lab=VGB}
C {lab_pin.sym} 2080 600 0 0 {name=l52 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 2120 630 0 0 {name=l53 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2120 600 0 0 {name=l54 sig_type=std_logic lab=VSSD}
T {and at VSSD in hold, so that the followers are off and draw nothing when their outputs are tied low} 2160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MOPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 0 {name=l55 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 900 0 0 {name=l56 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 20 930 0 0 {name=l57 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 900 0 0 {name=l58 sig_type=std_logic lab=VSSD}
T {outputs to VSSD in hold} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=MONOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 870 0 0 {name=l59 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 900 0 0 {name=l60 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 440 930 0 0 {name=l61 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 900 0 0 {name=l62 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RGT w=0.5u l=2u model=rhigh body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l63 sig_type=std_logic lab=VGT}
C {lab_pin.sym} 0 1230 0 0 {name=l64 sig_type=std_logic lab=VGB}
C {sg13g2_pr/rhigh.sym} 420 1200 0 0 {name=RGD w=0.5u l=45u model=rhigh body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1170 0 0 {name=l65 sig_type=std_logic lab=VGB}
C {lab_pin.sym} 420 1230 0 0 {name=l66 sig_type=std_logic lab=VSSD}
T {Gate bias VGB at 0.95 of VDDD, from one rhigh divider (RGT over RGD, same width, so the ratio holds over the corners; about 8 uA). At VDDD the gates peaked at 1.46 V at ff_cold (1.32 V supply), over the 1.42 V stress limit; 5 % lower they stay near 1.40 V, while at 1.08 V the sinks lose only 52 mV of margin and keep 57 mV at ss_hot} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1200 0 0 {name=CGB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1170 0 0 {name=l67 sig_type=std_logic lab=VGB}
C {lab_pin.sym} 840 1230 0 0 {name=l68 sig_type=std_logic lab=VSSD}
T {150 fF: holds VGB against the common mode that CCP and CCN pass} 900 1140 0 0 0.2 0.2 {}
