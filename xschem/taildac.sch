v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vb_dac}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vb_dac}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {Nx=1 at 50 uA: same density as the followers} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=ref1}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=ref2}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {replica of one tail unit} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RR model=rppd w=0.5e-6 l=3.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 0 370 0 0 {name=l9 sig_type=std_logic lab=ref2}
C {lab_pin.sym} 0 430 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {2 kohm: 0.1 V at 50 uA, as the units} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CR model=cap_cmim w=25.8e-6 l=25.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 570 0 0 {name=l11 sig_type=std_logic lab=vb_dac}
C {lab_pin.sym} 0 630 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {1 pF: filters the reference} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPI0 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l13 sig_type=std_logic lab=on_n}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=on}
C {lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=vddd}
T {inverter: complement for the switches} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNI0 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=on_n}
C {lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=on}
C {lab_pin.sym} 420 230 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 200 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPI1 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l21 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 620 -30 0 0 {name=l23 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 0 0 0 {name=l24 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNI1 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 620 230 0 0 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPI2 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l29 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 780 0 0 0 {name=l30 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 820 -30 0 0 {name=l31 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 0 0 0 {name=l32 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNI2 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 820 230 0 0 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 200 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPI3 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l37 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 980 0 0 0 {name=l38 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 1020 -30 0 0 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1020 0 0 0 {name=l40 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNI3 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l41 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 980 200 0 0 {name=l42 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 1020 230 0 0 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 200 0 0 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPI4 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l45 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 1180 0 0 0 {name=l46 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 1220 -30 0 0 {name=l47 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 0 0 0 {name=l48 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNI4 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 1180 200 0 0 {name=l50 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 1220 230 0 0 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 200 0 0 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPI5 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l53 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 1380 0 0 0 {name=l54 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 1420 -30 0 0 {name=l55 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 0 0 0 {name=l56 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNI5 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l57 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 1380 200 0 0 {name=l58 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 1420 230 0 0 {name=l59 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1420 200 0 0 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} -200 800 0 0 {name=RCp model=rppd w=1e-6 l=5.5e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} -200 770 0 0 {name=l61 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -200 830 0 0 {name=l62 sig_type=std_logic lab=cfp}
T {1.5 kohm: keeps the follower near 1 V Vce, still reverse at slow} -160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=QFp1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 970 0 0 {name=l63 sig_type=std_logic lab=cfp}
C {lab_pin.sym} -20 1000 0 0 {name=l64 sig_type=std_logic lab=vb_dac}
C {lab_pin.sym} 20 1030 0 0 {name=l65 sig_type=std_logic lab=vblp}
C {lab_pin.sym} 20 1000 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {follower, 2 x Nx=10 at 1 mA: 26 ohm, 50 uA per Nx} 40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1000 0 0 {name=QFp2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 970 0 0 {name=l67 sig_type=std_logic lab=cfp}
C {lab_pin.sym} 180 1000 0 0 {name=l68 sig_type=std_logic lab=vb_dac}
C {lab_pin.sym} 220 1030 0 0 {name=l69 sig_type=std_logic lab=vblp}
C {lab_pin.sym} 220 1000 0 0 {name=l70 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RFp model=rppd w=1e-6 l=3.2e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 400 970 0 0 {name=l71 sig_type=std_logic lab=vblp}
C {lab_pin.sym} 400 1030 0 0 {name=l72 sig_type=std_logic lab=gnd}
T {900 ohm: 1 mA follower sink} 440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 1000 0 0 {name=RBLp model=rhigh w=0.5e-6 l=7.4e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 600 970 0 0 {name=l73 sig_type=std_logic lab=emp}
C {lab_pin.sym} 600 1030 0 0 {name=l74 sig_type=std_logic lab=gnd}
T {20 kohm: bleed holds the emitter low with the tail off} 640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPp0 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l75 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 780 1000 0 0 {name=l76 sig_type=std_logic lab=on_n}
C {lab_pin.sym} 820 970 0 0 {name=l77 sig_type=std_logic lab=vblp}
C {lab_pin.sym} 820 1000 0 0 {name=l78 sig_type=std_logic lab=vddd}
T {base switch: pass the base line} 840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNp0 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l79 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 780 1200 0 0 {name=l80 sig_type=std_logic lab=on_n}
C {lab_pin.sym} 820 1230 0 0 {name=l81 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 1200 0 0 {name=l82 sig_type=std_logic lab=gnd}
T {base switch: ground the base} 840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MPp1 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l83 sig_type=std_logic lab=ubp0}
C {lab_pin.sym} 980 1000 0 0 {name=l84 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 1020 970 0 0 {name=l85 sig_type=std_logic lab=vblp}
C {lab_pin.sym} 1020 1000 0 0 {name=l86 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNp1 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l87 sig_type=std_logic lab=ubp0}
C {lab_pin.sym} 980 1200 0 0 {name=l88 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 1020 1230 0 0 {name=l89 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 1200 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPp2 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l91 sig_type=std_logic lab=ubp1}
C {lab_pin.sym} 1180 1000 0 0 {name=l92 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1220 970 0 0 {name=l93 sig_type=std_logic lab=vblp}
C {lab_pin.sym} 1220 1000 0 0 {name=l94 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNp2 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l95 sig_type=std_logic lab=ubp1}
C {lab_pin.sym} 1180 1200 0 0 {name=l96 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1220 1230 0 0 {name=l97 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 1200 0 0 {name=l98 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPp3 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l99 sig_type=std_logic lab=ubp2}
C {lab_pin.sym} 1380 1000 0 0 {name=l100 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 1420 970 0 0 {name=l101 sig_type=std_logic lab=vblp}
C {lab_pin.sym} 1420 1000 0 0 {name=l102 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNp3 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l103 sig_type=std_logic lab=ubp2}
C {lab_pin.sym} 1380 1200 0 0 {name=l104 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 1420 1230 0 0 {name=l105 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1420 1200 0 0 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPp4 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l107 sig_type=std_logic lab=ubp3}
C {lab_pin.sym} 1580 1000 0 0 {name=l108 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 1620 970 0 0 {name=l109 sig_type=std_logic lab=vblp}
C {lab_pin.sym} 1620 1000 0 0 {name=l110 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNp4 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l111 sig_type=std_logic lab=ubp3}
C {lab_pin.sym} 1580 1200 0 0 {name=l112 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 1620 1230 0 0 {name=l113 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1620 1200 0 0 {name=l114 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MPp5 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l115 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 1780 1000 0 0 {name=l116 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 1820 970 0 0 {name=l117 sig_type=std_logic lab=vblp}
C {lab_pin.sym} 1820 1000 0 0 {name=l118 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNp5 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l119 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 1780 1200 0 0 {name=l120 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 1820 1230 0 0 {name=l121 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1820 1200 0 0 {name=l122 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=QXp0 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 1470 0 0 {name=l123 sig_type=std_logic lab=emp}
C {lab_pin.sym} -20 1500 0 0 {name=l124 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 20 1530 0 0 {name=l125 sig_type=std_logic lab=xep0}
C {lab_pin.sym} 20 1500 0 0 {name=l126 sig_type=std_logic lab=gnd}
T {fixed segment, 4 x Nx=8 = 32 units, 1.6 mA: starts band 3 at code 0} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=RXp0 model=rppd w=4e-6 l=3.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 0 1670 0 0 {name=l127 sig_type=std_logic lab=xep0}
C {lab_pin.sym} 0 1730 0 0 {name=l128 sig_type=std_logic lab=gnd}
T {250 ohm: unit degeneration over 8} 40 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1500 0 0 {name=QXp1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 220 1470 0 0 {name=l129 sig_type=std_logic lab=emp}
C {lab_pin.sym} 180 1500 0 0 {name=l130 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 220 1530 0 0 {name=l131 sig_type=std_logic lab=xep1}
C {lab_pin.sym} 220 1500 0 0 {name=l132 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 200 1700 0 0 {name=RXp1 model=rppd w=4e-6 l=3.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 200 1670 0 0 {name=l133 sig_type=std_logic lab=xep1}
C {lab_pin.sym} 200 1730 0 0 {name=l134 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1500 0 0 {name=QXp2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 1470 0 0 {name=l135 sig_type=std_logic lab=emp}
C {lab_pin.sym} 380 1500 0 0 {name=l136 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 420 1530 0 0 {name=l137 sig_type=std_logic lab=xep2}
C {lab_pin.sym} 420 1500 0 0 {name=l138 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 400 1700 0 0 {name=RXp2 model=rppd w=4e-6 l=3.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 400 1670 0 0 {name=l139 sig_type=std_logic lab=xep2}
C {lab_pin.sym} 400 1730 0 0 {name=l140 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=QXp3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 620 1470 0 0 {name=l141 sig_type=std_logic lab=emp}
C {lab_pin.sym} 580 1500 0 0 {name=l142 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 620 1530 0 0 {name=l143 sig_type=std_logic lab=xep3}
C {lab_pin.sym} 620 1500 0 0 {name=l144 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 600 1700 0 0 {name=RXp3 model=rppd w=4e-6 l=3.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 600 1670 0 0 {name=l145 sig_type=std_logic lab=xep3}
C {lab_pin.sym} 600 1730 0 0 {name=l146 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1500 0 0 {name=QUp0_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1470 0 0 {name=l147 sig_type=std_logic lab=emp}
C {lab_pin.sym} 780 1500 0 0 {name=l148 sig_type=std_logic lab=ubp0}
C {lab_pin.sym} 820 1530 0 0 {name=l149 sig_type=std_logic lab=uep0}
C {lab_pin.sym} 820 1500 0 0 {name=l150 sig_type=std_logic lab=gnd}
T {unit, 35 uA} 840 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 3300 0 0 {name=RUp0 model=rppd w=0.5e-6 l=5.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 800 3270 0 0 {name=l151 sig_type=std_logic lab=uep0}
C {lab_pin.sym} 800 3330 0 0 {name=l152 sig_type=std_logic lab=gnd}
T {3.1 kohm over the bit weight: 35 uA units, 31 of them add 1.1 mA} 840 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1500 0 0 {name=QUp1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1470 0 0 {name=l153 sig_type=std_logic lab=emp}
C {lab_pin.sym} 980 1500 0 0 {name=l154 sig_type=std_logic lab=ubp1}
C {lab_pin.sym} 1020 1530 0 0 {name=l155 sig_type=std_logic lab=uep1}
C {lab_pin.sym} 1020 1500 0 0 {name=l156 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=QUp1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1470 0 0 {name=l157 sig_type=std_logic lab=emp}
C {lab_pin.sym} 1180 1500 0 0 {name=l158 sig_type=std_logic lab=ubp1}
C {lab_pin.sym} 1220 1530 0 0 {name=l159 sig_type=std_logic lab=uep1}
C {lab_pin.sym} 1220 1500 0 0 {name=l160 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1000 3300 0 0 {name=RUp1 model=rppd w=1e-6 l=5.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1000 3270 0 0 {name=l161 sig_type=std_logic lab=uep1}
C {lab_pin.sym} 1000 3330 0 0 {name=l162 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 1500 0 0 {name=QUp2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1470 0 0 {name=l163 sig_type=std_logic lab=emp}
C {lab_pin.sym} 1380 1500 0 0 {name=l164 sig_type=std_logic lab=ubp2}
C {lab_pin.sym} 1420 1530 0 0 {name=l165 sig_type=std_logic lab=uep2}
C {lab_pin.sym} 1420 1500 0 0 {name=l166 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 1500 0 0 {name=QUp2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1470 0 0 {name=l167 sig_type=std_logic lab=emp}
C {lab_pin.sym} 1580 1500 0 0 {name=l168 sig_type=std_logic lab=ubp2}
C {lab_pin.sym} 1620 1530 0 0 {name=l169 sig_type=std_logic lab=uep2}
C {lab_pin.sym} 1620 1500 0 0 {name=l170 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 1500 0 0 {name=QUp2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1470 0 0 {name=l171 sig_type=std_logic lab=emp}
C {lab_pin.sym} 1780 1500 0 0 {name=l172 sig_type=std_logic lab=ubp2}
C {lab_pin.sym} 1820 1530 0 0 {name=l173 sig_type=std_logic lab=uep2}
C {lab_pin.sym} 1820 1500 0 0 {name=l174 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1500 0 0 {name=QUp2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1470 0 0 {name=l175 sig_type=std_logic lab=emp}
C {lab_pin.sym} 1980 1500 0 0 {name=l176 sig_type=std_logic lab=ubp2}
C {lab_pin.sym} 2020 1530 0 0 {name=l177 sig_type=std_logic lab=uep2}
C {lab_pin.sym} 2020 1500 0 0 {name=l178 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1200 3300 0 0 {name=RUp2 model=rppd w=2e-6 l=5.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1200 3270 0 0 {name=l179 sig_type=std_logic lab=uep2}
C {lab_pin.sym} 1200 3330 0 0 {name=l180 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 1500 0 0 {name=QUp3_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 1470 0 0 {name=l181 sig_type=std_logic lab=emp}
C {lab_pin.sym} 2180 1500 0 0 {name=l182 sig_type=std_logic lab=ubp3}
C {lab_pin.sym} 2220 1530 0 0 {name=l183 sig_type=std_logic lab=uep3}
C {lab_pin.sym} 2220 1500 0 0 {name=l184 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 1500 0 0 {name=QUp3_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1470 0 0 {name=l185 sig_type=std_logic lab=emp}
C {lab_pin.sym} 2380 1500 0 0 {name=l186 sig_type=std_logic lab=ubp3}
C {lab_pin.sym} 2420 1530 0 0 {name=l187 sig_type=std_logic lab=uep3}
C {lab_pin.sym} 2420 1500 0 0 {name=l188 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 1500 0 0 {name=QUp3_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 1470 0 0 {name=l189 sig_type=std_logic lab=emp}
C {lab_pin.sym} 2580 1500 0 0 {name=l190 sig_type=std_logic lab=ubp3}
C {lab_pin.sym} 2620 1530 0 0 {name=l191 sig_type=std_logic lab=uep3}
C {lab_pin.sym} 2620 1500 0 0 {name=l192 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 1500 0 0 {name=QUp3_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1470 0 0 {name=l193 sig_type=std_logic lab=emp}
C {lab_pin.sym} 2780 1500 0 0 {name=l194 sig_type=std_logic lab=ubp3}
C {lab_pin.sym} 2820 1530 0 0 {name=l195 sig_type=std_logic lab=uep3}
C {lab_pin.sym} 2820 1500 0 0 {name=l196 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 1500 0 0 {name=QUp3_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1470 0 0 {name=l197 sig_type=std_logic lab=emp}
C {lab_pin.sym} 2980 1500 0 0 {name=l198 sig_type=std_logic lab=ubp3}
C {lab_pin.sym} 3020 1530 0 0 {name=l199 sig_type=std_logic lab=uep3}
C {lab_pin.sym} 3020 1500 0 0 {name=l200 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3200 1500 0 0 {name=QUp3_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 1470 0 0 {name=l201 sig_type=std_logic lab=emp}
C {lab_pin.sym} 3180 1500 0 0 {name=l202 sig_type=std_logic lab=ubp3}
C {lab_pin.sym} 3220 1530 0 0 {name=l203 sig_type=std_logic lab=uep3}
C {lab_pin.sym} 3220 1500 0 0 {name=l204 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3400 1500 0 0 {name=QUp3_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 1470 0 0 {name=l205 sig_type=std_logic lab=emp}
C {lab_pin.sym} 3380 1500 0 0 {name=l206 sig_type=std_logic lab=ubp3}
C {lab_pin.sym} 3420 1530 0 0 {name=l207 sig_type=std_logic lab=uep3}
C {lab_pin.sym} 3420 1500 0 0 {name=l208 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3600 1500 0 0 {name=QUp3_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 1470 0 0 {name=l209 sig_type=std_logic lab=emp}
C {lab_pin.sym} 3580 1500 0 0 {name=l210 sig_type=std_logic lab=ubp3}
C {lab_pin.sym} 3620 1530 0 0 {name=l211 sig_type=std_logic lab=uep3}
C {lab_pin.sym} 3620 1500 0 0 {name=l212 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1400 3300 0 0 {name=RUp3 model=rppd w=4e-6 l=5.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1400 3270 0 0 {name=l213 sig_type=std_logic lab=uep3}
C {lab_pin.sym} 1400 3330 0 0 {name=l214 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3800 1500 0 0 {name=QUp4_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 1470 0 0 {name=l215 sig_type=std_logic lab=emp}
C {lab_pin.sym} 3780 1500 0 0 {name=l216 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 3820 1530 0 0 {name=l217 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 3820 1500 0 0 {name=l218 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1900 0 0 {name=QUp4_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1870 0 0 {name=l219 sig_type=std_logic lab=emp}
C {lab_pin.sym} 780 1900 0 0 {name=l220 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 820 1930 0 0 {name=l221 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 820 1900 0 0 {name=l222 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 1900 0 0 {name=QUp4_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1870 0 0 {name=l223 sig_type=std_logic lab=emp}
C {lab_pin.sym} 980 1900 0 0 {name=l224 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 1020 1930 0 0 {name=l225 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 1020 1900 0 0 {name=l226 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1900 0 0 {name=QUp4_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1870 0 0 {name=l227 sig_type=std_logic lab=emp}
C {lab_pin.sym} 1180 1900 0 0 {name=l228 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 1220 1930 0 0 {name=l229 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 1220 1900 0 0 {name=l230 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 1900 0 0 {name=QUp4_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1870 0 0 {name=l231 sig_type=std_logic lab=emp}
C {lab_pin.sym} 1380 1900 0 0 {name=l232 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 1420 1930 0 0 {name=l233 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 1420 1900 0 0 {name=l234 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 1900 0 0 {name=QUp4_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1870 0 0 {name=l235 sig_type=std_logic lab=emp}
C {lab_pin.sym} 1580 1900 0 0 {name=l236 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 1620 1930 0 0 {name=l237 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 1620 1900 0 0 {name=l238 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 1900 0 0 {name=QUp4_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1870 0 0 {name=l239 sig_type=std_logic lab=emp}
C {lab_pin.sym} 1780 1900 0 0 {name=l240 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 1820 1930 0 0 {name=l241 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 1820 1900 0 0 {name=l242 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1900 0 0 {name=QUp4_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1870 0 0 {name=l243 sig_type=std_logic lab=emp}
C {lab_pin.sym} 1980 1900 0 0 {name=l244 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 2020 1930 0 0 {name=l245 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 2020 1900 0 0 {name=l246 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 1900 0 0 {name=QUp4_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 1870 0 0 {name=l247 sig_type=std_logic lab=emp}
C {lab_pin.sym} 2180 1900 0 0 {name=l248 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 2220 1930 0 0 {name=l249 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 2220 1900 0 0 {name=l250 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 1900 0 0 {name=QUp4_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1870 0 0 {name=l251 sig_type=std_logic lab=emp}
C {lab_pin.sym} 2380 1900 0 0 {name=l252 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 2420 1930 0 0 {name=l253 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 2420 1900 0 0 {name=l254 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 1900 0 0 {name=QUp4_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 1870 0 0 {name=l255 sig_type=std_logic lab=emp}
C {lab_pin.sym} 2580 1900 0 0 {name=l256 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 2620 1930 0 0 {name=l257 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 2620 1900 0 0 {name=l258 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 1900 0 0 {name=QUp4_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1870 0 0 {name=l259 sig_type=std_logic lab=emp}
C {lab_pin.sym} 2780 1900 0 0 {name=l260 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 2820 1930 0 0 {name=l261 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 2820 1900 0 0 {name=l262 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 1900 0 0 {name=QUp4_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1870 0 0 {name=l263 sig_type=std_logic lab=emp}
C {lab_pin.sym} 2980 1900 0 0 {name=l264 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 3020 1930 0 0 {name=l265 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 3020 1900 0 0 {name=l266 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3200 1900 0 0 {name=QUp4_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 1870 0 0 {name=l267 sig_type=std_logic lab=emp}
C {lab_pin.sym} 3180 1900 0 0 {name=l268 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 3220 1930 0 0 {name=l269 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 3220 1900 0 0 {name=l270 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3400 1900 0 0 {name=QUp4_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 1870 0 0 {name=l271 sig_type=std_logic lab=emp}
C {lab_pin.sym} 3380 1900 0 0 {name=l272 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 3420 1930 0 0 {name=l273 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 3420 1900 0 0 {name=l274 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3600 1900 0 0 {name=QUp4_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 1870 0 0 {name=l275 sig_type=std_logic lab=emp}
C {lab_pin.sym} 3580 1900 0 0 {name=l276 sig_type=std_logic lab=ubp4}
C {lab_pin.sym} 3620 1930 0 0 {name=l277 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 3620 1900 0 0 {name=l278 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1600 3300 0 0 {name=RUp4 model=rppd w=8e-6 l=5.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1600 3270 0 0 {name=l279 sig_type=std_logic lab=uep4}
C {lab_pin.sym} 1600 3330 0 0 {name=l280 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} -200 2200 0 0 {name=RCn model=rppd w=1e-6 l=5.5e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} -200 2170 0 0 {name=l281 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -200 2230 0 0 {name=l282 sig_type=std_logic lab=cfn}
C {sg13g2_pr/npn13G2.sym} 0 2400 0 0 {name=QFn1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 2370 0 0 {name=l283 sig_type=std_logic lab=cfn}
C {lab_pin.sym} -20 2400 0 0 {name=l284 sig_type=std_logic lab=vb_dac}
C {lab_pin.sym} 20 2430 0 0 {name=l285 sig_type=std_logic lab=vbln}
C {lab_pin.sym} 20 2400 0 0 {name=l286 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 2400 0 0 {name=QFn2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 2370 0 0 {name=l287 sig_type=std_logic lab=cfn}
C {lab_pin.sym} 180 2400 0 0 {name=l288 sig_type=std_logic lab=vb_dac}
C {lab_pin.sym} 220 2430 0 0 {name=l289 sig_type=std_logic lab=vbln}
C {lab_pin.sym} 220 2400 0 0 {name=l290 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=RFn model=rppd w=1e-6 l=3.2e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 400 2370 0 0 {name=l291 sig_type=std_logic lab=vbln}
C {lab_pin.sym} 400 2430 0 0 {name=l292 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 600 2400 0 0 {name=RBLn model=rhigh w=0.5e-6 l=7.4e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 600 2370 0 0 {name=l293 sig_type=std_logic lab=emn}
C {lab_pin.sym} 600 2430 0 0 {name=l294 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MPn0 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2430 0 0 {name=l295 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 780 2400 0 0 {name=l296 sig_type=std_logic lab=on_n}
C {lab_pin.sym} 820 2370 0 0 {name=l297 sig_type=std_logic lab=vbln}
C {lab_pin.sym} 820 2400 0 0 {name=l298 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=MNn0 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=l299 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 780 2600 0 0 {name=l300 sig_type=std_logic lab=on_n}
C {lab_pin.sym} 820 2630 0 0 {name=l301 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 2600 0 0 {name=l302 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MPn1 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2430 0 0 {name=l303 sig_type=std_logic lab=ubn0}
C {lab_pin.sym} 980 2400 0 0 {name=l304 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 1020 2370 0 0 {name=l305 sig_type=std_logic lab=vbln}
C {lab_pin.sym} 1020 2400 0 0 {name=l306 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2600 0 0 {name=MNn1 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 0 {name=l307 sig_type=std_logic lab=ubn0}
C {lab_pin.sym} 980 2600 0 0 {name=l308 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 1020 2630 0 0 {name=l309 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 2600 0 0 {name=l310 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPn2 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 0 {name=l311 sig_type=std_logic lab=ubn1}
C {lab_pin.sym} 1180 2400 0 0 {name=l312 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1220 2370 0 0 {name=l313 sig_type=std_logic lab=vbln}
C {lab_pin.sym} 1220 2400 0 0 {name=l314 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MNn2 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l315 sig_type=std_logic lab=ubn1}
C {lab_pin.sym} 1180 2600 0 0 {name=l316 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1220 2630 0 0 {name=l317 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 2600 0 0 {name=l318 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=MPn3 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 2430 0 0 {name=l319 sig_type=std_logic lab=ubn2}
C {lab_pin.sym} 1380 2400 0 0 {name=l320 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 1420 2370 0 0 {name=l321 sig_type=std_logic lab=vbln}
C {lab_pin.sym} 1420 2400 0 0 {name=l322 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=MNn3 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 0 {name=l323 sig_type=std_logic lab=ubn2}
C {lab_pin.sym} 1380 2600 0 0 {name=l324 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 1420 2630 0 0 {name=l325 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1420 2600 0 0 {name=l326 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=MPn4 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 0 {name=l327 sig_type=std_logic lab=ubn3}
C {lab_pin.sym} 1580 2400 0 0 {name=l328 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 1620 2370 0 0 {name=l329 sig_type=std_logic lab=vbln}
C {lab_pin.sym} 1620 2400 0 0 {name=l330 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=MNn4 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 0 {name=l331 sig_type=std_logic lab=ubn3}
C {lab_pin.sym} 1580 2600 0 0 {name=l332 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 1620 2630 0 0 {name=l333 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1620 2600 0 0 {name=l334 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=MPn5 model=sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2430 0 0 {name=l335 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 1780 2400 0 0 {name=l336 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 1820 2370 0 0 {name=l337 sig_type=std_logic lab=vbln}
C {lab_pin.sym} 1820 2400 0 0 {name=l338 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2600 0 0 {name=MNn5 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l339 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 1780 2600 0 0 {name=l340 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 1820 2630 0 0 {name=l341 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1820 2600 0 0 {name=l342 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 2900 0 0 {name=QXn0 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 2870 0 0 {name=l343 sig_type=std_logic lab=emn}
C {lab_pin.sym} -20 2900 0 0 {name=l344 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 20 2930 0 0 {name=l345 sig_type=std_logic lab=xen0}
C {lab_pin.sym} 20 2900 0 0 {name=l346 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 3100 0 0 {name=RXn0 model=rppd w=4e-6 l=3.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 0 3070 0 0 {name=l347 sig_type=std_logic lab=xen0}
C {lab_pin.sym} 0 3130 0 0 {name=l348 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 2900 0 0 {name=QXn1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 220 2870 0 0 {name=l349 sig_type=std_logic lab=emn}
C {lab_pin.sym} 180 2900 0 0 {name=l350 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 220 2930 0 0 {name=l351 sig_type=std_logic lab=xen1}
C {lab_pin.sym} 220 2900 0 0 {name=l352 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 200 3100 0 0 {name=RXn1 model=rppd w=4e-6 l=3.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 200 3070 0 0 {name=l353 sig_type=std_logic lab=xen1}
C {lab_pin.sym} 200 3130 0 0 {name=l354 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 2900 0 0 {name=QXn2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 2870 0 0 {name=l355 sig_type=std_logic lab=emn}
C {lab_pin.sym} 380 2900 0 0 {name=l356 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 420 2930 0 0 {name=l357 sig_type=std_logic lab=xen2}
C {lab_pin.sym} 420 2900 0 0 {name=l358 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 400 3100 0 0 {name=RXn2 model=rppd w=4e-6 l=3.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 400 3070 0 0 {name=l359 sig_type=std_logic lab=xen2}
C {lab_pin.sym} 400 3130 0 0 {name=l360 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 2900 0 0 {name=QXn3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 620 2870 0 0 {name=l361 sig_type=std_logic lab=emn}
C {lab_pin.sym} 580 2900 0 0 {name=l362 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 620 2930 0 0 {name=l363 sig_type=std_logic lab=xen3}
C {lab_pin.sym} 620 2900 0 0 {name=l364 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 600 3100 0 0 {name=RXn3 model=rppd w=4e-6 l=3.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 600 3070 0 0 {name=l365 sig_type=std_logic lab=xen3}
C {lab_pin.sym} 600 3130 0 0 {name=l366 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 2900 0 0 {name=QUn0_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 2870 0 0 {name=l367 sig_type=std_logic lab=emn}
C {lab_pin.sym} 780 2900 0 0 {name=l368 sig_type=std_logic lab=ubn0}
C {lab_pin.sym} 820 2930 0 0 {name=l369 sig_type=std_logic lab=uen0}
C {lab_pin.sym} 820 2900 0 0 {name=l370 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 800 4700 0 0 {name=RUn0 model=rppd w=0.5e-6 l=5.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 800 4670 0 0 {name=l371 sig_type=std_logic lab=uen0}
C {lab_pin.sym} 800 4730 0 0 {name=l372 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 2900 0 0 {name=QUn1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 2870 0 0 {name=l373 sig_type=std_logic lab=emn}
C {lab_pin.sym} 980 2900 0 0 {name=l374 sig_type=std_logic lab=ubn1}
C {lab_pin.sym} 1020 2930 0 0 {name=l375 sig_type=std_logic lab=uen1}
C {lab_pin.sym} 1020 2900 0 0 {name=l376 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 2900 0 0 {name=QUn1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 2870 0 0 {name=l377 sig_type=std_logic lab=emn}
C {lab_pin.sym} 1180 2900 0 0 {name=l378 sig_type=std_logic lab=ubn1}
C {lab_pin.sym} 1220 2930 0 0 {name=l379 sig_type=std_logic lab=uen1}
C {lab_pin.sym} 1220 2900 0 0 {name=l380 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1000 4700 0 0 {name=RUn1 model=rppd w=1e-6 l=5.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1000 4670 0 0 {name=l381 sig_type=std_logic lab=uen1}
C {lab_pin.sym} 1000 4730 0 0 {name=l382 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 2900 0 0 {name=QUn2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 2870 0 0 {name=l383 sig_type=std_logic lab=emn}
C {lab_pin.sym} 1380 2900 0 0 {name=l384 sig_type=std_logic lab=ubn2}
C {lab_pin.sym} 1420 2930 0 0 {name=l385 sig_type=std_logic lab=uen2}
C {lab_pin.sym} 1420 2900 0 0 {name=l386 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 2900 0 0 {name=QUn2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 2870 0 0 {name=l387 sig_type=std_logic lab=emn}
C {lab_pin.sym} 1580 2900 0 0 {name=l388 sig_type=std_logic lab=ubn2}
C {lab_pin.sym} 1620 2930 0 0 {name=l389 sig_type=std_logic lab=uen2}
C {lab_pin.sym} 1620 2900 0 0 {name=l390 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 2900 0 0 {name=QUn2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 2870 0 0 {name=l391 sig_type=std_logic lab=emn}
C {lab_pin.sym} 1780 2900 0 0 {name=l392 sig_type=std_logic lab=ubn2}
C {lab_pin.sym} 1820 2930 0 0 {name=l393 sig_type=std_logic lab=uen2}
C {lab_pin.sym} 1820 2900 0 0 {name=l394 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 2900 0 0 {name=QUn2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 2870 0 0 {name=l395 sig_type=std_logic lab=emn}
C {lab_pin.sym} 1980 2900 0 0 {name=l396 sig_type=std_logic lab=ubn2}
C {lab_pin.sym} 2020 2930 0 0 {name=l397 sig_type=std_logic lab=uen2}
C {lab_pin.sym} 2020 2900 0 0 {name=l398 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1200 4700 0 0 {name=RUn2 model=rppd w=2e-6 l=5.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1200 4670 0 0 {name=l399 sig_type=std_logic lab=uen2}
C {lab_pin.sym} 1200 4730 0 0 {name=l400 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 2900 0 0 {name=QUn3_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 2870 0 0 {name=l401 sig_type=std_logic lab=emn}
C {lab_pin.sym} 2180 2900 0 0 {name=l402 sig_type=std_logic lab=ubn3}
C {lab_pin.sym} 2220 2930 0 0 {name=l403 sig_type=std_logic lab=uen3}
C {lab_pin.sym} 2220 2900 0 0 {name=l404 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 2900 0 0 {name=QUn3_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 2870 0 0 {name=l405 sig_type=std_logic lab=emn}
C {lab_pin.sym} 2380 2900 0 0 {name=l406 sig_type=std_logic lab=ubn3}
C {lab_pin.sym} 2420 2930 0 0 {name=l407 sig_type=std_logic lab=uen3}
C {lab_pin.sym} 2420 2900 0 0 {name=l408 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 2900 0 0 {name=QUn3_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 2870 0 0 {name=l409 sig_type=std_logic lab=emn}
C {lab_pin.sym} 2580 2900 0 0 {name=l410 sig_type=std_logic lab=ubn3}
C {lab_pin.sym} 2620 2930 0 0 {name=l411 sig_type=std_logic lab=uen3}
C {lab_pin.sym} 2620 2900 0 0 {name=l412 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 2900 0 0 {name=QUn3_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 2870 0 0 {name=l413 sig_type=std_logic lab=emn}
C {lab_pin.sym} 2780 2900 0 0 {name=l414 sig_type=std_logic lab=ubn3}
C {lab_pin.sym} 2820 2930 0 0 {name=l415 sig_type=std_logic lab=uen3}
C {lab_pin.sym} 2820 2900 0 0 {name=l416 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 2900 0 0 {name=QUn3_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 2870 0 0 {name=l417 sig_type=std_logic lab=emn}
C {lab_pin.sym} 2980 2900 0 0 {name=l418 sig_type=std_logic lab=ubn3}
C {lab_pin.sym} 3020 2930 0 0 {name=l419 sig_type=std_logic lab=uen3}
C {lab_pin.sym} 3020 2900 0 0 {name=l420 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3200 2900 0 0 {name=QUn3_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 2870 0 0 {name=l421 sig_type=std_logic lab=emn}
C {lab_pin.sym} 3180 2900 0 0 {name=l422 sig_type=std_logic lab=ubn3}
C {lab_pin.sym} 3220 2930 0 0 {name=l423 sig_type=std_logic lab=uen3}
C {lab_pin.sym} 3220 2900 0 0 {name=l424 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3400 2900 0 0 {name=QUn3_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 2870 0 0 {name=l425 sig_type=std_logic lab=emn}
C {lab_pin.sym} 3380 2900 0 0 {name=l426 sig_type=std_logic lab=ubn3}
C {lab_pin.sym} 3420 2930 0 0 {name=l427 sig_type=std_logic lab=uen3}
C {lab_pin.sym} 3420 2900 0 0 {name=l428 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3600 2900 0 0 {name=QUn3_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 2870 0 0 {name=l429 sig_type=std_logic lab=emn}
C {lab_pin.sym} 3580 2900 0 0 {name=l430 sig_type=std_logic lab=ubn3}
C {lab_pin.sym} 3620 2930 0 0 {name=l431 sig_type=std_logic lab=uen3}
C {lab_pin.sym} 3620 2900 0 0 {name=l432 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1400 4700 0 0 {name=RUn3 model=rppd w=4e-6 l=5.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1400 4670 0 0 {name=l433 sig_type=std_logic lab=uen3}
C {lab_pin.sym} 1400 4730 0 0 {name=l434 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3800 2900 0 0 {name=QUn4_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 2870 0 0 {name=l435 sig_type=std_logic lab=emn}
C {lab_pin.sym} 3780 2900 0 0 {name=l436 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 3820 2930 0 0 {name=l437 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 3820 2900 0 0 {name=l438 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 3300 0 0 {name=QUn4_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 3270 0 0 {name=l439 sig_type=std_logic lab=emn}
C {lab_pin.sym} 780 3300 0 0 {name=l440 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 820 3330 0 0 {name=l441 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 820 3300 0 0 {name=l442 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 3300 0 0 {name=QUn4_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 3270 0 0 {name=l443 sig_type=std_logic lab=emn}
C {lab_pin.sym} 980 3300 0 0 {name=l444 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 1020 3330 0 0 {name=l445 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 1020 3300 0 0 {name=l446 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 3300 0 0 {name=QUn4_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 3270 0 0 {name=l447 sig_type=std_logic lab=emn}
C {lab_pin.sym} 1180 3300 0 0 {name=l448 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 1220 3330 0 0 {name=l449 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 1220 3300 0 0 {name=l450 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 3300 0 0 {name=QUn4_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 3270 0 0 {name=l451 sig_type=std_logic lab=emn}
C {lab_pin.sym} 1380 3300 0 0 {name=l452 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 1420 3330 0 0 {name=l453 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 1420 3300 0 0 {name=l454 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 3300 0 0 {name=QUn4_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 3270 0 0 {name=l455 sig_type=std_logic lab=emn}
C {lab_pin.sym} 1580 3300 0 0 {name=l456 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 1620 3330 0 0 {name=l457 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 1620 3300 0 0 {name=l458 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 3300 0 0 {name=QUn4_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 3270 0 0 {name=l459 sig_type=std_logic lab=emn}
C {lab_pin.sym} 1780 3300 0 0 {name=l460 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 1820 3330 0 0 {name=l461 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 1820 3300 0 0 {name=l462 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 3300 0 0 {name=QUn4_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 3270 0 0 {name=l463 sig_type=std_logic lab=emn}
C {lab_pin.sym} 1980 3300 0 0 {name=l464 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 2020 3330 0 0 {name=l465 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 2020 3300 0 0 {name=l466 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 3300 0 0 {name=QUn4_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 3270 0 0 {name=l467 sig_type=std_logic lab=emn}
C {lab_pin.sym} 2180 3300 0 0 {name=l468 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 2220 3330 0 0 {name=l469 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 2220 3300 0 0 {name=l470 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 3300 0 0 {name=QUn4_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 3270 0 0 {name=l471 sig_type=std_logic lab=emn}
C {lab_pin.sym} 2380 3300 0 0 {name=l472 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 2420 3330 0 0 {name=l473 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 2420 3300 0 0 {name=l474 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 3300 0 0 {name=QUn4_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 3270 0 0 {name=l475 sig_type=std_logic lab=emn}
C {lab_pin.sym} 2580 3300 0 0 {name=l476 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 2620 3330 0 0 {name=l477 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 2620 3300 0 0 {name=l478 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 3300 0 0 {name=QUn4_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 3270 0 0 {name=l479 sig_type=std_logic lab=emn}
C {lab_pin.sym} 2780 3300 0 0 {name=l480 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 2820 3330 0 0 {name=l481 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 2820 3300 0 0 {name=l482 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 3300 0 0 {name=QUn4_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 3270 0 0 {name=l483 sig_type=std_logic lab=emn}
C {lab_pin.sym} 2980 3300 0 0 {name=l484 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 3020 3330 0 0 {name=l485 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 3020 3300 0 0 {name=l486 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3200 3300 0 0 {name=QUn4_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 3270 0 0 {name=l487 sig_type=std_logic lab=emn}
C {lab_pin.sym} 3180 3300 0 0 {name=l488 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 3220 3330 0 0 {name=l489 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 3220 3300 0 0 {name=l490 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3400 3300 0 0 {name=QUn4_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 3270 0 0 {name=l491 sig_type=std_logic lab=emn}
C {lab_pin.sym} 3380 3300 0 0 {name=l492 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 3420 3330 0 0 {name=l493 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 3420 3300 0 0 {name=l494 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3600 3300 0 0 {name=QUn4_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 3270 0 0 {name=l495 sig_type=std_logic lab=emn}
C {lab_pin.sym} 3580 3300 0 0 {name=l496 sig_type=std_logic lab=ubn4}
C {lab_pin.sym} 3620 3330 0 0 {name=l497 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 3620 3300 0 0 {name=l498 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1600 4700 0 0 {name=RUn4 model=rppd w=8e-6 l=5.6e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1600 4670 0 0 {name=l499 sig_type=std_logic lab=uen4}
C {lab_pin.sym} 1600 4730 0 0 {name=l500 sig_type=std_logic lab=gnd}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=emp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=emn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=on}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=code[4]}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=code[3]}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=code[2]}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=code[1]}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=code[0]}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vb_dac}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vcc}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vddd}
C {iopin.sym} -400 40 0 0 {name=p12 lab=gnd}
