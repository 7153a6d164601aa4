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
C {ipin.sym} -400 200 0 0 {name=p6 lab=AZ}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUTP}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -400 320 0 0 {name=p9 lab=DET_ENB}
C {ipin.sym} -400 360 0 0 {name=p10 lab=AZL}
T {bohx2 residue preamp} -400 -200 0 0 0.4 0.4 {}
T {While AZ is high, MZIN, MZIP, MZGN and MZGP park the inputs and CSP and CSN store the offset of the first two stages against VREF. Auto-zero was chosen over LO chopping because it fits in the settle cycles of the search and needs nothing at the limiters, while chopping costs a settle cycle for each LO polarity. Neither cancels the mixers' 2f-to-DC term, which the duty servos must hold. While AZL is high, only the storage switches close, so CSP and CSN store the live input with its offsets, and once AZL falls the outputs follow the change of the input since the store. The search uses this to read the sign of a code step. AZ and AZL are never high together. The 2f x LO ripple is filtered ahead of the input pair, so that little of it is rectified there. Stages 2 and 3 are source-degenerated, so that their gain follows a ratio of rppd resistors over the corners and the outputs stay linear beyond +/-10 % of residue.} -400 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CINP model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSSD}
T {1000 fF: first baseband pole with the mixer output, about 2.5 ns} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CINN model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RSP w=1u l=38.46u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=GP}
T {10 kohm: isolates the second short while AZ is high, and keeps the gate common mode within a few ns of the mixer's} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RSN w=1u l=38.46u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1260 30 0 0 {name=l8 sig_type=std_logic lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MBPN l=0.13u w=32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.088e-11 ad=5.44e-12 ps=6.536e-05 pd=3.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 -30 0 0 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1660 0 0 0 {name=l10 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1700 30 0 0 {name=l11 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1700 0 0 0 {name=l12 sig_type=std_logic lab=VSSD}
T {32u: bypasses RSP outside the auto-zero, so that RSP adds no noise and no pole} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MBPP l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.088e-11 ad=5.44e-12 ps=6.536e-05 pd=3.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2080 0 0 0 {name=l14 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 2120 30 0 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2120 0 0 0 {name=l16 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MBNN l=0.13u w=32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.088e-11 ad=5.44e-12 ps=6.536e-05 pd=3.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=MBNP l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.088e-11 ad=5.44e-12 ps=6.536e-05 pd=3.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 270 0 0 {name=l21 sig_type=std_logic lab=GN}
C {lab_pin.sym} 400 300 0 0 {name=l22 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 440 330 0 0 {name=l23 sig_type=std_logic lab=INN}
C {lab_pin.sym} 440 300 0 0 {name=l24 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 840 300 0 0 {name=CGP model=cap_cmim w=12.91u l=12.91u m=1 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l25 sig_type=std_logic lab=GP}
C {lab_pin.sym} 840 330 0 0 {name=l26 sig_type=std_logic lab=VSSD}
T {250 fF: keeps the 2f x LO ripple off the input pair} 900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 300 0 0 {name=CGN model=cap_cmim w=12.91u l=12.91u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l27 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1260 330 0 0 {name=l28 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=MZIN l=0.13u w=32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.088e-11 ad=5.44e-12 ps=6.536e-05 pd=3.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 270 0 0 {name=l29 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1660 300 0 0 {name=l30 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1700 330 0 0 {name=l31 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1700 300 0 0 {name=l32 sig_type=std_logic lab=VSSD}
T {32u: parks the mixer output while AZ is high. Complementary, because at 0.4 V neither half conducts well at every corner} 1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MZIP l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.088e-11 ad=5.44e-12 ps=6.536e-05 pd=3.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 270 0 0 {name=l33 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2080 300 0 0 {name=l34 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 2120 330 0 0 {name=l35 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2120 300 0 0 {name=l36 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MZGN l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44e-12 ad=2.72e-12 ps=3.336e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l37 sig_type=std_logic lab=GP}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 20 630 0 0 {name=l39 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 600 0 0 {name=l40 sig_type=std_logic lab=VSSD}
T {16u: second short behind RSP and RSN, so that little of a mid-code residue is stored with the offset} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MZGP l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44e-12 ad=2.72e-12 ps=3.336e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 570 0 0 {name=l41 sig_type=std_logic lab=GN}
C {lab_pin.sym} 400 600 0 0 {name=l42 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 440 630 0 0 {name=l43 sig_type=std_logic lab=GP}
C {lab_pin.sym} 440 600 0 0 {name=l44 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MT1 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=1.224e-11 ad=1.088e-11 ps=7.812e-05 pd=6.944e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 570 0 0 {name=l45 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 600 0 0 {name=l46 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 630 0 0 {name=l47 sig_type=std_logic lab=S1}
C {lab_pin.sym} 860 600 0 0 {name=l48 sig_type=std_logic lab=VDDD}
T {tail 80 uA, 64u/0.5u like the PB diode: Vdsat near 0.15 V} 900 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=M1P l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8.5e-12 ad=6.8e-12 ps=5.34e-05 pd=4.272e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 570 0 0 {name=l49 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1240 600 0 0 {name=l50 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1280 630 0 0 {name=l51 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1280 600 0 0 {name=l52 sig_type=std_logic lab=S1}
T {40u/0.2u near weak inversion for gain with a light Miller load. Its offset is auto-zeroed} 1320 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=M1N l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8.5e-12 ad=6.8e-12 ps=5.34e-05 pd=4.272e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 570 0 0 {name=l53 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1660 600 0 0 {name=l54 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1700 630 0 0 {name=l55 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1700 600 0 0 {name=l56 sig_type=std_logic lab=S1}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RL1P w=1u l=30.77u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l57 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 2100 630 0 0 {name=l58 sig_type=std_logic lab=VSSD}
T {8 kohm: 0.3 V at 40 uA, so that the stage 2 tails keep their margin at 1.08 V. Stage gain about 4} 2160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RL1N w=1u l=30.77u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l59 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 0 930 0 0 {name=l60 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 900 0 0 {name=MT2P l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-12 ad=5.44e-12 ps=4.34e-05 pd=3.472e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 870 0 0 {name=l153 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 400 900 0 0 {name=l154 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 930 0 0 {name=l155 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 440 900 0 0 {name=l156 sig_type=std_logic lab=VDDD}
T {tails 40 uA a side, split so that RS2 sets the gain without a DC drop} 480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 900 0 0 {name=M2P l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 870 0 0 {name=l65 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 820 900 0 0 {name=l66 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 860 930 0 0 {name=l67 sig_type=std_logic lab=D2N}
C {lab_pin.sym} 860 900 0 0 {name=l68 sig_type=std_logic lab=S2P}
T {20u/0.13u: small, so that the Miller load on D1 stays low} 900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 900 0 0 {name=M2N l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 870 0 0 {name=l69 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 1240 900 0 0 {name=l70 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1280 930 0 0 {name=l71 sig_type=std_logic lab=D2P}
C {lab_pin.sym} 1280 900 0 0 {name=l72 sig_type=std_logic lab=S2N}
C {sg13g2_pr/rppd.sym} 1680 900 0 0 {name=RL2P w=1u l=46.15u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 870 0 0 {name=l73 sig_type=std_logic lab=D2P}
C {lab_pin.sym} 1680 930 0 0 {name=l74 sig_type=std_logic lab=VSSD}
T {12 kohm: 0.45 V common mode, so that M2P and M2N stay saturated at 1.08 V and 105 C} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 900 0 0 {name=RL2N w=1u l=46.15u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 870 0 0 {name=l75 sig_type=std_logic lab=D2N}
C {lab_pin.sym} 2100 930 0 0 {name=l76 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CSP model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l77 sig_type=std_logic lab=CP}
C {lab_pin.sym} 0 1230 0 0 {name=l78 sig_type=std_logic lab=D2P}
T {500 fF storage, about four times the stage 3 input. While the storage reset is closed, RL2 charges it with a time constant near 5 ns, so that a live store settles within its clock cycle (1 pF left 7.6 % of a level change unstored). Bottom plate on the driven side} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1200 0 0 {name=CSN model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l79 sig_type=std_logic lab=CN}
C {lab_pin.sym} 420 1230 0 0 {name=l80 sig_type=std_logic lab=D2N}
C {sg13g2_pr/rhigh.sym} 840 1200 0 0 {name=RMP w=0.5u l=33.8u model=rhigh body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1170 0 0 {name=l81 sig_type=std_logic lab=D2P}
C {lab_pin.sym} 840 1230 0 0 {name=l82 sig_type=std_logic lab=VREF}
T {100 kohm: 13 % gain loss} 900 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 1200 0 0 {name=RMN w=0.5u l=33.8u model=rhigh body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l83 sig_type=std_logic lab=D2N}
C {lab_pin.sym} 1260 1230 0 0 {name=l84 sig_type=std_logic lab=VREF}
C {sg13g2_pr/rhigh.sym} 1680 1200 0 0 {name=RMD w=0.5u l=16.9u model=rhigh body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1170 0 0 {name=l85 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1680 1230 0 0 {name=l86 sig_type=std_logic lab=VSSD}
T {46 kohm: VREF at half the stage 2 common mode, so that the stage 3 tail keeps its margin at 1.08 V} 1740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=CREF model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l87 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2100 1230 0 0 {name=l88 sig_type=std_logic lab=VSSD}
T {200 fF: holds VREF while the storage nodes are reset} 2160 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MRPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 0 {name=l89 sig_type=std_logic lab=CP}
C {lab_pin.sym} -20 1500 0 0 {name=l90 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 20 1530 0 0 {name=l91 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 1500 0 0 {name=l92 sig_type=std_logic lab=VSSD}
T {transmission gate, so that the charge each half injects at release mostly cancels. Wide enough to settle 1 pF, twice the 500 fF storage, well within the auto-zero at the slow low-supply corners} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1500 0 0 {name=MRPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1470 0 0 {name=l93 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 400 1500 0 0 {name=l94 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 440 1530 0 0 {name=l95 sig_type=std_logic lab=CP}
C {lab_pin.sym} 440 1500 0 0 {name=l96 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1500 0 0 {name=MRNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1470 0 0 {name=l97 sig_type=std_logic lab=CN}
C {lab_pin.sym} 820 1500 0 0 {name=l98 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 860 1530 0 0 {name=l99 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 860 1500 0 0 {name=l100 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1500 0 0 {name=MRNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1470 0 0 {name=l101 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1240 1500 0 0 {name=l102 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1280 1530 0 0 {name=l103 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1280 1500 0 0 {name=l104 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1500 0 0 {name=MIVN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1470 0 0 {name=l105 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1660 1500 0 0 {name=l106 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1700 1530 0 0 {name=l107 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1700 1500 0 0 {name=l108 sig_type=std_logic lab=VSSD}
T {AZ inverter, sized for about 100 fF of switch gates} 1740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MIVP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1470 0 0 {name=l109 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2080 1500 0 0 {name=l110 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 2120 1530 0 0 {name=l111 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 2120 1500 0 0 {name=l112 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MT3 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=1.224e-11 ad=1.088e-11 ps=7.812e-05 pd=6.944e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1770 0 0 {name=l173 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 1800 0 0 {name=l174 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1830 0 0 {name=l175 sig_type=std_logic lab=S3}
C {lab_pin.sym} 20 1800 0 0 {name=l176 sig_type=std_logic lab=VDDD}
T {tail 80 uA, shared, so that its mismatch stays common mode after the auto-zero} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1800 0 0 {name=M3P l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=8.16e-12 ad=5.44e-12 ps=5.004e-05 pd=3.336e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1770 0 0 {name=l117 sig_type=std_logic lab=S3P}
C {lab_pin.sym} 400 1800 0 0 {name=l118 sig_type=std_logic lab=CP}
C {lab_pin.sym} 440 1830 0 0 {name=l119 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 440 1800 0 0 {name=l120 sig_type=std_logic lab=S3P}
T {32u/0.5u: its offset is not auto-zeroed, so the area keeps it near 0.55 mV sigma, about 0.02 mV at the input after the first two stages} 480 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1800 0 0 {name=M3N l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=8.16e-12 ad=5.44e-12 ps=5.004e-05 pd=3.336e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1770 0 0 {name=l121 sig_type=std_logic lab=S3N}
C {lab_pin.sym} 820 1800 0 0 {name=l122 sig_type=std_logic lab=CN}
C {lab_pin.sym} 860 1830 0 0 {name=l123 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 860 1800 0 0 {name=l124 sig_type=std_logic lab=S3N}
C {sg13g2_pr/rppd.sym} 1260 1800 0 0 {name=RL3P w=1u l=38.462u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1770 0 0 {name=l125 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1260 1830 0 0 {name=l126 sig_type=std_logic lab=VSSD}
T {10 kohm: output common mode near 0.4 V, so that the drains of M3P and M3N keep their headroom over the whole linear swing} 1320 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1800 0 0 {name=RL3N w=1u l=38.462u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1770 0 0 {name=l127 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1680 1830 0 0 {name=l128 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cmim.sym} 2100 1800 0 0 {name=CLP model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 0 {name=l129 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2100 1830 0 0 {name=l130 sig_type=std_logic lab=VSSD}
T {54 fF: last baseband pole, also takes the comparator kickback} 2160 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CLN model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l131 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 2130 0 0 {name=l132 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 420 2100 0 0 {name=CWGP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l133 sig_type=std_logic lab=GP}
C {lab_pin.sym} 420 2130 0 0 {name=l134 sig_type=std_logic lab=VSSD}
T {wire load} 480 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2100 0 0 {name=CWGN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 2070 0 0 {name=l135 sig_type=std_logic lab=GN}
C {lab_pin.sym} 840 2130 0 0 {name=l136 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1260 2100 0 0 {name=CWD1P model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 2070 0 0 {name=l137 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1260 2130 0 0 {name=l138 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1680 2100 0 0 {name=CWD1N model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 2070 0 0 {name=l139 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1680 2130 0 0 {name=l140 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 2100 2100 0 0 {name=CWD2P model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 0 {name=l141 sig_type=std_logic lab=D2P}
C {lab_pin.sym} 2100 2130 0 0 {name=l142 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CWD2N model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l143 sig_type=std_logic lab=D2N}
C {lab_pin.sym} 0 2430 0 0 {name=l144 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 420 2400 0 0 {name=CWOUTP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l145 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 2430 0 0 {name=l146 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 840 2400 0 0 {name=CWOUTN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 2370 0 0 {name=l147 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 840 2430 0 0 {name=l148 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1260 2400 0 0 {name=CWCP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 2370 0 0 {name=l149 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1260 2430 0 0 {name=l150 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1680 2400 0 0 {name=CWCN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 2370 0 0 {name=l151 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1680 2430 0 0 {name=l152 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MT2N l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-12 ad=5.44e-12 ps=4.34e-05 pd=3.472e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2670 0 0 {name=l161 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 2700 0 0 {name=l162 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 2730 0 0 {name=l163 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 20 2700 0 0 {name=l164 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/rppd.sym} 420 2700 0 0 {name=RS2 w=2u l=3.846u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2670 0 0 {name=l165 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 420 2730 0 0 {name=l166 sig_type=std_logic lab=S2N}
T {500 ohm: stage 2 gain about 8 from RL2 over RS2/2 plus 1/gm, which makes up most of the gain that RL1 gives away} 480 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2700 0 0 {name=RS3P w=1u l=3.846u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2670 0 0 {name=l177 sig_type=std_logic lab=S3P}
C {lab_pin.sym} 840 2730 0 0 {name=l178 sig_type=std_logic lab=S3}
T {1 kohm a side: stage 3 gain about 3, at the cost of 40 mV of tail headroom} 900 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2700 0 0 {name=RS3N w=1u l=3.846u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2670 0 0 {name=l179 sig_type=std_logic lab=S3N}
C {lab_pin.sym} 1260 2730 0 0 {name=l180 sig_type=std_logic lab=S3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2700 0 0 {name=MS1OFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 2670 0 0 {name=l181 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1660 2700 0 0 {name=l182 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 1700 2730 0 0 {name=l183 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1700 2700 0 0 {name=l184 sig_type=std_logic lab=VSSD}
T {tail nodes to VSSD in hold} 1740 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2700 0 0 {name=MS2OFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 2670 0 0 {name=l185 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 2080 2700 0 0 {name=l186 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 2120 2730 0 0 {name=l187 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2120 2700 0 0 {name=l188 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MS3OFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2970 0 0 {name=l189 sig_type=std_logic lab=S3}
C {lab_pin.sym} -20 3000 0 0 {name=l190 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 20 3030 0 0 {name=l191 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 3000 0 0 {name=l192 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3000 0 0 {name=MCPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 2970 0 0 {name=l193 sig_type=std_logic lab=CP}
C {lab_pin.sym} 400 3000 0 0 {name=l194 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 440 3030 0 0 {name=l195 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 440 3000 0 0 {name=l196 sig_type=std_logic lab=VSSD}
T {storage nodes to VREF in hold, which is then at VSSD} 480 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3000 0 0 {name=MCNOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 2970 0 0 {name=l197 sig_type=std_logic lab=CN}
C {lab_pin.sym} 820 3000 0 0 {name=l198 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 860 3030 0 0 {name=l199 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 860 3000 0 0 {name=l200 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MLPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3270 0 0 {name=l201 sig_type=std_logic lab=CP}
C {lab_pin.sym} -20 3300 0 0 {name=l202 sig_type=std_logic lab=AZL}
C {lab_pin.sym} 20 3330 0 0 {name=l203 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 3300 0 0 {name=l204 sig_type=std_logic lab=VSSD}
T {2u: storage reset of CP on AZL alone, beside MRPN, so that the parked auto-zero keeps its own release timing} 60 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3300 0 0 {name=MLPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 3270 0 0 {name=l205 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 400 3300 0 0 {name=l206 sig_type=std_logic lab=AZLB}
C {lab_pin.sym} 440 3330 0 0 {name=l207 sig_type=std_logic lab=CP}
C {lab_pin.sym} 440 3300 0 0 {name=l208 sig_type=std_logic lab=VDDD}
T {4u: its PMOS half, as MRPP} 480 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3300 0 0 {name=MLNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 3270 0 0 {name=l209 sig_type=std_logic lab=CN}
C {lab_pin.sym} 820 3300 0 0 {name=l210 sig_type=std_logic lab=AZL}
C {lab_pin.sym} 860 3330 0 0 {name=l211 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 860 3300 0 0 {name=l212 sig_type=std_logic lab=VSSD}
T {2u: the same for CN} 900 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3300 0 0 {name=MLNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 3270 0 0 {name=l213 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1240 3300 0 0 {name=l214 sig_type=std_logic lab=AZLB}
C {lab_pin.sym} 1280 3330 0 0 {name=l215 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1280 3300 0 0 {name=l216 sig_type=std_logic lab=VDDD}
T {4u: PMOS half for CN} 1320 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3300 0 0 {name=MILN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 3270 0 0 {name=l217 sig_type=std_logic lab=AZLB}
C {lab_pin.sym} 1660 3300 0 0 {name=l218 sig_type=std_logic lab=AZL}
C {lab_pin.sym} 1700 3330 0 0 {name=l219 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1700 3300 0 0 {name=l220 sig_type=std_logic lab=VSSD}
T {1u: AZL inverter for the two live-mode PMOS gates (about 10 fF)} 1740 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3300 0 0 {name=MILP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 3270 0 0 {name=l221 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2080 3300 0 0 {name=l222 sig_type=std_logic lab=AZL}
C {lab_pin.sym} 2120 3330 0 0 {name=l223 sig_type=std_logic lab=AZLB}
C {lab_pin.sym} 2120 3300 0 0 {name=l224 sig_type=std_logic lab=VDDD}
T {2u: its PMOS} 2160 3240 0 0 0.2 0.2 {}
