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
C {ipin.sym} -400 200 0 0 {name=p6 lab=LO}
C {ipin.sym} -400 240 0 0 {name=p7 lab=LOB}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUTP}
C {opin.sym} -400 320 0 0 {name=p9 lab=OUTN}
C {opin.sym} -400 360 0 0 {name=p10 lab=DS}
C {opin.sym} -400 400 0 0 {name=p11 lab=DSB}
C {ipin.sym} -400 440 0 0 {name=p12 lab=DET_ENB}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CACP model=cap_cmim w=14.142u l=14.142u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=AP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=INP}
T {300 fF AC coupling; bottom plate on the driven side} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CACN model=cap_cmim w=14.142u l=14.142u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=AN}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=INN}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RSP w=1u l=3.598u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=AP}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=XP}
T {1000 ohm keeps the load on SP light} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RSN w=1u l=3.598u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1260 30 0 0 {name=l8 sig_type=std_logic lab=XN}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RBP w=0.5u l=38.650u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l9 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1680 30 0 0 {name=l10 sig_type=std_logic lab=VCM}
T {DC path for the switch side} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RBN w=0.5u l=38.650u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2100 30 0 0 {name=l12 sig_type=std_logic lab=VCM}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RBBP w=0.5u l=19.189u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 330 0 0 {name=l14 sig_type=std_logic lab=VCM}
T {10k: sets the preamp input common mode within 50 ns of enable, 13 % gain loss} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=RBBN w=0.5u l=19.189u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 270 0 0 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 330 0 0 {name=l16 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 1680 300 0 0 {name=CCM model=cap_cmim w=25.820u l=25.820u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 270 0 0 {name=l25 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1680 330 0 0 {name=l26 sig_type=std_logic lab=VSSD}
T {VCM decoupling} 1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 300 0 0 {name=CGL model=cap_cmim w=11.547u l=11.547u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l27 sig_type=std_logic lab=GL}
C {lab_pin.sym} 2100 330 0 0 {name=l28 sig_type=std_logic lab=LO}
T {LO AC-coupled to the switch gates, so each switch turns on where LO crosses its own average} 2160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CGLB model=cap_cmim w=11.547u l=11.547u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l29 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 0 630 0 0 {name=l30 sig_type=std_logic lab=LOB}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=RGL w=0.5u l=38.650u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 570 0 0 {name=l31 sig_type=std_logic lab=GL}
C {lab_pin.sym} 420 630 0 0 {name=l32 sig_type=std_logic lab=VTH}
T {20 kohm: the gate bias follows VTH within 4 ns after enable} 480 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=RGLB w=0.5u l=38.650u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 570 0 0 {name=l33 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 840 630 0 0 {name=l34 sig_type=std_logic lab=VTH}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MVTP l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 570 0 0 {name=l35 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1240 600 0 0 {name=l36 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 630 0 0 {name=l37 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1280 600 0 0 {name=l38 sig_type=std_logic lab=VDDD}
T {20 uA into the replica. The PB mirror keeps its margin with VTH up to 0.85 V at 1.08 V} 1320 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MVTN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72e-12 ad=1.36e-12 ps=1.736e-05 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 570 0 0 {name=l39 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1660 600 0 0 {name=l40 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1700 630 0 0 {name=l41 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1700 600 0 0 {name=l42 sig_type=std_logic lab=VSSD}
T {threshold replica of the switches at their current density, source at VCM like theirs} 1740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=CVTH model=cap_cmim w=11.547u l=11.547u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l43 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 2100 630 0 0 {name=l44 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 0 {name=l45 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 900 0 0 {name=l46 sig_type=std_logic lab=GL}
C {lab_pin.sym} 20 930 0 0 {name=l47 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 900 0 0 {name=l48 sig_type=std_logic lab=VSSD}
T {switch, Ron well below RSP} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 870 0 0 {name=l49 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 900 0 0 {name=l50 sig_type=std_logic lab=GL}
C {lab_pin.sym} 440 930 0 0 {name=l51 sig_type=std_logic lab=XN}
C {lab_pin.sym} 440 900 0 0 {name=l52 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 900 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 870 0 0 {name=l53 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 900 0 0 {name=l54 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 860 930 0 0 {name=l55 sig_type=std_logic lab=XP}
C {lab_pin.sym} 860 900 0 0 {name=l56 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=MS4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 870 0 0 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1240 900 0 0 {name=l58 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 1280 930 0 0 {name=l59 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1280 900 0 0 {name=l60 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 900 0 0 {name=MDA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 870 0 0 {name=l61 sig_type=std_logic lab=DS}
C {lab_pin.sym} 1660 900 0 0 {name=l62 sig_type=std_logic lab=GL}
C {lab_pin.sym} 1700 930 0 0 {name=l63 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1700 900 0 0 {name=l64 sig_type=std_logic lab=VSSD}
T {duty sense: steers 10 uA to DS while GL is above VTH, as the switches turn on. 4u, so that the common source stays high enough for the tail at 105 C} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MDA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 870 0 0 {name=l65 sig_type=std_logic lab=DSB}
C {lab_pin.sym} 2080 900 0 0 {name=l66 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 2120 930 0 0 {name=l67 sig_type=std_logic lab=TA}
C {lab_pin.sym} 2120 900 0 0 {name=l68 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MDB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l69 sig_type=std_logic lab=DSB}
C {lab_pin.sym} -20 1200 0 0 {name=l70 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 20 1230 0 0 {name=l71 sig_type=std_logic lab=TB}
C {lab_pin.sym} 20 1200 0 0 {name=l72 sig_type=std_logic lab=VSSD}
T {the same for GLB, crossed, so DS minus DSB follows the GL duty minus the GLB duty, both read at VTH. The servo balances that difference because it is what mixes the 2f tone to DC in the double-balanced mixer. The sum of the two duties is out of the servo's reach and is set by the limiter's output drivers} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=MDB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1170 0 0 {name=l73 sig_type=std_logic lab=DS}
C {lab_pin.sym} 400 1200 0 0 {name=l74 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 440 1230 0 0 {name=l75 sig_type=std_logic lab=TB}
C {lab_pin.sym} 440 1200 0 0 {name=l76 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MDTA l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1170 0 0 {name=l77 sig_type=std_logic lab=TA}
C {lab_pin.sym} 820 1200 0 0 {name=l78 sig_type=std_logic lab=NT}
C {lab_pin.sym} 860 1230 0 0 {name=l79 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 860 1200 0 0 {name=l80 sig_type=std_logic lab=VSSD}
T {10 uA tails from their own diode, 16u/0.5u for a Vdsat near 0.13 V} 900 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MDTB l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1170 0 0 {name=l81 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1240 1200 0 0 {name=l82 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1280 1230 0 0 {name=l83 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1280 1200 0 0 {name=l84 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1680 1200 0 0 {name=CWGL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 0 {name=l85 sig_type=std_logic lab=GL}
C {lab_pin.sym} 1680 1230 0 0 {name=l86 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=CWGLB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l87 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 2100 1230 0 0 {name=l88 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CWXP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l89 sig_type=std_logic lab=XP}
C {lab_pin.sym} 0 1530 0 0 {name=l90 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 420 1500 0 0 {name=CWXN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l91 sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 1530 0 0 {name=l92 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 840 1500 0 0 {name=CWOP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 1470 0 0 {name=l93 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 840 1530 0 0 {name=l94 sig_type=std_logic lab=VSSD}
T {route to the preamp} 900 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1500 0 0 {name=CWON model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 1470 0 0 {name=l95 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1260 1530 0 0 {name=l96 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1500 0 0 {name=MEN l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=1.36e-12 ps=1.736e-05 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1470 0 0 {name=l97 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1660 1500 0 0 {name=l98 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 1700 1530 0 0 {name=l99 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1700 1500 0 0 {name=l100 sig_type=std_logic lab=VDDD}
T {divider enable, off in hold} 1740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=RCMT w=1u l=26.92u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1470 0 0 {name=l101 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2100 1530 0 0 {name=l102 sig_type=std_logic lab=VCM}
T {VCM divider, 7 kohm over 2 kohm: about 0.3 V, and low enough in impedance to take the replica current} 2160 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RCMB w=1u l=7.692u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l103 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 0 1830 0 0 {name=l104 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1800 0 0 {name=MSBP l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=1.36e-12 ps=1.736e-05 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1770 0 0 {name=l105 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 400 1800 0 0 {name=l106 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 1830 0 0 {name=l107 sig_type=std_logic lab=NT}
C {lab_pin.sym} 440 1800 0 0 {name=l108 sig_type=std_logic lab=VDDD}
T {10 uA for the tail diode} 480 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=MSBD l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1770 0 0 {name=l109 sig_type=std_logic lab=NT}
C {lab_pin.sym} 820 1800 0 0 {name=l110 sig_type=std_logic lab=NT}
C {lab_pin.sym} 860 1830 0 0 {name=l111 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 860 1800 0 0 {name=l112 sig_type=std_logic lab=VSSD}
T {tail diode} 900 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1800 0 0 {name=MVTOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1770 0 0 {name=l113 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1240 1800 0 0 {name=l114 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 1280 1830 0 0 {name=l115 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1280 1800 0 0 {name=l116 sig_type=std_logic lab=VSSD}
T {VTH, NT, TA and TB to VSSD in hold} 1320 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1800 0 0 {name=MNTOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1770 0 0 {name=l117 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1660 1800 0 0 {name=l118 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 1700 1830 0 0 {name=l119 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1700 1800 0 0 {name=l120 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MTAOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1770 0 0 {name=l121 sig_type=std_logic lab=TA}
C {lab_pin.sym} 2080 1800 0 0 {name=l122 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 2120 1830 0 0 {name=l123 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2120 1800 0 0 {name=l124 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MTBOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2070 0 0 {name=l125 sig_type=std_logic lab=TB}
C {lab_pin.sym} -20 2100 0 0 {name=l126 sig_type=std_logic lab=DET_ENB}
C {lab_pin.sym} 20 2130 0 0 {name=l127 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 2100 0 0 {name=l128 sig_type=std_logic lab=VSSD}
