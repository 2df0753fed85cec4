v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT CORE} -40 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vcc}
T {2 x 10 uA units, long L} 50 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M2 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=8u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=na}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=na}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=e1}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {equal Vgs puts dVbe across R1} 890 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 l=8u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=na}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=e2r}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=na}
C {lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {cascode keeps M4 drain off vcc} 1730 -80 0 0 0.2 0.2 {}
T {1:8, dVbe = 54 mV; Q1 and Q2 are split into 2 x Nx=4 and 8 x Nx=8 below, so the offset of the pair moves the tail less} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 240 0 0 {name=R1 w=1e-6 l=12.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 210 0 0 {name=l29 sig_type=std_logic lab=e2r}
C {lab_pin.sym} 420 270 0 0 {name=l30 sig_type=std_logic lab=e2}
T {3.25 kohm, 16.6 uA PTAT} 470 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 240 0 0 {name=R12 w=0.5e-6 l=362e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 210 0 0 {name=l31 sig_type=std_logic lab=e1}
C {lab_pin.sym} 840 270 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {186 kohm, 4 uA CTAT per side flattens the stack} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 240 0 0 {name=R13 w=0.5e-6 l=362e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 210 0 0 {name=l33 sig_type=std_logic lab=e2r}
C {lab_pin.sym} 1260 270 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {START-UP} -40 580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=M5 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l35 sig_type=std_logic lab=su}
C {lab_pin.sym} -20 720 0 0 {name=l36 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 690 0 0 {name=l37 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 720 0 0 {name=l38 sig_type=std_logic lab=vcc}
T {copy of the core current} 50 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 720 0 0 {name=R2 w=0.5e-6 l=584e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 690 0 0 {name=l39 sig_type=std_logic lab=su}
C {lab_pin.sym} 420 750 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {300 kohm rppd, su stays low below 4 uA} 470 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 720 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l41 sig_type=std_logic lab=na}
C {lab_pin.sym} 820 720 0 0 {name=l42 sig_type=std_logic lab=su}
C {lab_pin.sym} 860 690 0 0 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 860 720 0 0 {name=l44 sig_type=std_logic lab=vcc}
T {kicks na while su is low} 890 640 0 0 0.2 0.2 {}
T {CURRENT OUTPUTS} -40 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M7 l=8u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l45 sig_type=std_logic lab=vb_dac}
C {lab_pin.sym} -20 1200 0 0 {name=l46 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 1170 0 0 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1200 0 0 {name=l48 sig_type=std_logic lab=vcc}
T {about 2 uA of the CTAT branch} 50 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=M8 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 0 {name=l49 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 400 1200 0 0 {name=l50 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 440 1170 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 440 1200 0 0 {name=l52 sig_type=std_logic lab=vcc}
T {20 uA} 470 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1200 0 0 {name=M9 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1230 0 0 {name=l53 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 820 1200 0 0 {name=l54 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 860 1170 0 0 {name=l55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 860 1200 0 0 {name=l56 sig_type=std_logic lab=vcc}
T {20 uA} 890 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1200 0 0 {name=M10 l=4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 0 {name=l57 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 1240 1200 0 0 {name=l58 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1280 1170 0 0 {name=l59 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 1200 0 0 {name=l60 sig_type=std_logic lab=vcc}
T {100 uA} 1310 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=M11 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 0 {name=l61 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1660 1200 0 0 {name=l62 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1700 1170 0 0 {name=l63 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1700 1200 0 0 {name=l64 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=M12 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2080 1200 0 0 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 1230 0 0 {name=l67 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 1200 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {sink reference, 20 uA} 2150 1120 0 0 0.2 0.2 {}
T {VB_HI} -40 1540 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1680 0 0 {name=R3 w=1e-6 l=58.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1650 0 0 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 1710 0 0 {name=l70 sig_type=std_logic lab=n1}
T {0.32 V drop at 20 uA} 50 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1680 0 0 {name=M13 l=0.5u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1710 0 0 {name=l71 sig_type=std_logic lab=g1}
C {lab_pin.sym} 400 1680 0 0 {name=l72 sig_type=std_logic lab=g1}
C {lab_pin.sym} 440 1650 0 0 {name=l73 sig_type=std_logic lab=n1}
C {lab_pin.sym} 440 1680 0 0 {name=l74 sig_type=std_logic lab=n1}
T {replica of M15 at 1/5 current} 470 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1680 0 0 {name=M14 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1650 0 0 {name=l75 sig_type=std_logic lab=g1}
C {lab_pin.sym} 820 1680 0 0 {name=l76 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 1710 0 0 {name=l77 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 1680 0 0 {name=l78 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1260 1680 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1650 0 0 {name=l79 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 1710 0 0 {name=l80 sig_type=std_logic lab=g1}
T {holds g1 to vcc at high frequency} 1310 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1680 0 0 {name=R4 w=1e-6 l=11.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1650 0 0 {name=l81 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1680 1710 0 0 {name=l82 sig_type=std_logic lab=vb_hi}
T {R3/5, so M15 runs at 5x M13} 1730 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1680 0 0 {name=M15 l=0.5u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1710 0 0 {name=l83 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2080 1680 0 0 {name=l84 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2120 1650 0 0 {name=l85 sig_type=std_logic lab=vb_hi}
C {lab_pin.sym} 2120 1680 0 0 {name=l86 sig_type=std_logic lab=vb_hi}
T {wide for a low output impedance} 2150 1600 0 0 0.2 0.2 {}
T {VB_LO} -40 2020 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 2160 0 0 {name=R5 w=1e-6 l=131e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2130 0 0 {name=l87 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 2190 0 0 {name=l88 sig_type=std_logic lab=n2}
T {0.66 V drop at 20 uA, plus Vbe of Q3} 50 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2160 0 0 {name=M16 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2130 0 0 {name=l89 sig_type=std_logic lab=n2}
C {lab_pin.sym} 400 2160 0 0 {name=l90 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 2190 0 0 {name=l91 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 2160 0 0 {name=l92 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 840 2160 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2130 0 0 {name=l93 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840 2190 0 0 {name=l94 sig_type=std_logic lab=n2}
T {filters R5 noise} 890 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2160 0 0 {name=R6 w=1e-6 l=9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2130 0 0 {name=l95 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 2190 0 0 {name=l96 sig_type=std_logic lab=cf}
T {holds Q3 Vce below 1.5 V} 1310 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 2160 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 2130 0 0 {name=l97 sig_type=std_logic lab=cf}
C {lab_pin.sym} 1660 2160 0 0 {name=l98 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1700 2190 0 0 {name=l99 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 1700 2160 0 0 {name=l100 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2160 0 0 {name=M18 l=4u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 0 {name=l101 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 2080 2160 0 0 {name=l102 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 2190 0 0 {name=l103 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 2160 0 0 {name=l104 sig_type=std_logic lab=gnd}
T {100 uA follower bias} 2150 2080 0 0 0.2 0.2 {}
T {VG_VAR} -40 2500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2640 0 0 {name=M17 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l105 sig_type=std_logic lab=vg_raw}
C {lab_pin.sym} -20 2640 0 0 {name=l106 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 2610 0 0 {name=l107 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 2640 0 0 {name=l108 sig_type=std_logic lab=vcc}
T {20 uA} 50 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2640 0 0 {name=R8 w=1e-6 l=105e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2610 0 0 {name=l109 sig_type=std_logic lab=vg_raw}
C {lab_pin.sym} 420 2670 0 0 {name=l110 sig_type=std_logic lab=vt}
T {0.53 V drop cancels the Vbe slope} 470 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 2640 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 2610 0 0 {name=l111 sig_type=std_logic lab=vt}
C {lab_pin.sym} 820 2640 0 0 {name=l112 sig_type=std_logic lab=vm}
C {lab_pin.sym} 860 2670 0 0 {name=l113 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 2640 0 0 {name=l114 sig_type=std_logic lab=gnd}
T {Vbe multiplier, 1.3 Vbe} 890 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 2640 0 0 {name=R9 w=0.5e-6 l=15.1e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2610 0 0 {name=l115 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1260 2670 0 0 {name=l116 sig_type=std_logic lab=vm}
C {sg13g2_pr/rhigh.sym} 1680 2640 0 0 {name=R10 w=0.5e-6 l=51e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2610 0 0 {name=l117 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1680 2670 0 0 {name=l118 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 2100 2640 0 0 {name=R11 w=0.5e-6 l=338e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2610 0 0 {name=l119 sig_type=std_logic lab=vg_raw}
C {lab_pin.sym} 2100 2670 0 0 {name=l120 sig_type=std_logic lab=vg_var}
T {1 Mohm and 10 pF filter the noise at 1 MHz} 2150 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2880 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2850 0 0 {name=l121 sig_type=std_logic lab=vg_var}
C {lab_pin.sym} 0 2910 0 0 {name=l122 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 420 2880 0 0 {name=C3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2850 0 0 {name=l123 sig_type=std_logic lab=vg_var}
C {lab_pin.sym} 420 2910 0 0 {name=l124 sig_type=std_logic lab=gnd}
C {opin.sym} -400 0 0 0 {name=p1 lab=vb_hi}
C {opin.sym} -400 40 0 0 {name=p2 lab=vb_lo}
C {opin.sym} -400 80 0 0 {name=p3 lab=vb_dac}
C {opin.sym} -400 120 0 0 {name=p4 lab=vg_var}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_det}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_cmp}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_buf}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 320 0 0 {name=p9 lab=gnd}
T {TAIL REFERENCE} -40 3000 0 0 0.4 0.4 {}
T {The tail needs about 13 % more current at 85 C than at -40 C and 10 % more with ss devices and wcs passives. vb_dac takes a PTAT copy, a PTAT copy scaled once and once more by rhigh over rppd, and a small Vbe/rppd share. The rhigh scaling turns the rppd spread, which the tail's own degeneration would otherwise put against the need, into a small gain at wcs.} -40 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=M19 l=8u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l201 sig_type=std_logic lab=pc}
C {lab_pin.sym} -20 3200 0 0 {name=l202 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 3230 0 0 {name=l203 sig_type=std_logic lab=ec}
C {lab_pin.sym} 20 3200 0 0 {name=l204 sig_type=std_logic lab=gnd}
T {copy of M3: ec follows e1, one Vbe} 50 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3200 0 0 {name=R14 w=1e-6 l=154e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3170 0 0 {name=l205 sig_type=std_logic lab=ec}
C {lab_pin.sym} 420 3230 0 0 {name=l206 sig_type=std_logic lab=gnd}
T {40 kohm, 19 uA CTAT} 470 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3200 0 0 {name=M20 l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3230 0 0 {name=l207 sig_type=std_logic lab=pc}
C {lab_pin.sym} 820 3200 0 0 {name=l208 sig_type=std_logic lab=pc}
C {lab_pin.sym} 860 3170 0 0 {name=l209 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 860 3200 0 0 {name=l210 sig_type=std_logic lab=vcc}
T {long L for matching with M7} 890 3120 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 2100 420 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2120 390 0 0 {name=lp1 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2080 420 0 0 {name=lp2 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2120 450 0 0 {name=lp3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 420 0 0 {name=lp4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2300 420 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2320 390 0 0 {name=lp5 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2280 420 0 0 {name=lp6 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2320 450 0 0 {name=lp7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2320 420 0 0 {name=lp8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 620 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 590 0 0 {name=lp9 sig_type=std_logic lab=e2}
C {lab_pin.sym} -20 620 0 0 {name=lp10 sig_type=std_logic lab=e2}
C {lab_pin.sym} 20 650 0 0 {name=lp11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 620 0 0 {name=lp12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 620 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 220 590 0 0 {name=lp13 sig_type=std_logic lab=e2}
C {lab_pin.sym} 180 620 0 0 {name=lp14 sig_type=std_logic lab=e2}
C {lab_pin.sym} 220 650 0 0 {name=lp15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 220 620 0 0 {name=lp16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 620 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 590 0 0 {name=lp17 sig_type=std_logic lab=e2}
C {lab_pin.sym} 380 620 0 0 {name=lp18 sig_type=std_logic lab=e2}
C {lab_pin.sym} 420 650 0 0 {name=lp19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 620 0 0 {name=lp20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 620 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 620 590 0 0 {name=lp21 sig_type=std_logic lab=e2}
C {lab_pin.sym} 580 620 0 0 {name=lp22 sig_type=std_logic lab=e2}
C {lab_pin.sym} 620 650 0 0 {name=lp23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 620 0 0 {name=lp24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 620 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 820 590 0 0 {name=lp25 sig_type=std_logic lab=e2}
C {lab_pin.sym} 780 620 0 0 {name=lp26 sig_type=std_logic lab=e2}
C {lab_pin.sym} 820 650 0 0 {name=lp27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 620 0 0 {name=lp28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 620 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1020 590 0 0 {name=lp29 sig_type=std_logic lab=e2}
C {lab_pin.sym} 980 620 0 0 {name=lp30 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1020 650 0 0 {name=lp31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 620 0 0 {name=lp32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 620 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1220 590 0 0 {name=lp33 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1180 620 0 0 {name=lp34 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1220 650 0 0 {name=lp35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 620 0 0 {name=lp36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 620 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1420 590 0 0 {name=lp37 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1380 620 0 0 {name=lp38 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1420 650 0 0 {name=lp39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1420 620 0 0 {name=lp40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3200 0 0 {name=M21 l=4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3230 0 0 {name=lp41 sig_type=std_logic lab=vb_dac}
C {lab_pin.sym} 1240 3200 0 0 {name=lp42 sig_type=std_logic lab=vgp_filtered}
C {lab_pin.sym} 1280 3170 0 0 {name=lp43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 3200 0 0 {name=lp44 sig_type=std_logic lab=vcc}
T {31 uA PTAT copy into vb_dac} 1310 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3500 0 0 {name=M22 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3530 0 0 {name=lp45 sig_type=std_logic lab=vx}
C {lab_pin.sym} -20 3500 0 0 {name=lp46 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 3470 0 0 {name=lp47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 3500 0 0 {name=lp48 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3500 0 0 {name=M23 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3470 0 0 {name=lp49 sig_type=std_logic lab=vx}
C {lab_pin.sym} 400 3500 0 0 {name=lp50 sig_type=std_logic lab=vx}
C {lab_pin.sym} 440 3530 0 0 {name=lp51 sig_type=std_logic lab=vr}
C {lab_pin.sym} 440 3500 0 0 {name=lp52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 840 3500 0 0 {name=R15 w=3e-6 l=30e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3470 0 0 {name=lp53 sig_type=std_logic lab=vr}
C {lab_pin.sym} 840 3530 0 0 {name=lp54 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3500 0 0 {name=M24 l=4u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3470 0 0 {name=lp55 sig_type=std_logic lab=pi}
C {lab_pin.sym} 1240 3500 0 0 {name=lp56 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1280 3530 0 0 {name=lp57 sig_type=std_logic lab=vi}
C {lab_pin.sym} 1280 3500 0 0 {name=lp58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1680 3500 0 0 {name=R16 w=2e-6 l=40e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3470 0 0 {name=lp59 sig_type=std_logic lab=vi}
C {lab_pin.sym} 1680 3530 0 0 {name=lp60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3500 0 0 {name=M25 l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3530 0 0 {name=lp61 sig_type=std_logic lab=pi}
C {lab_pin.sym} 2080 3500 0 0 {name=lp62 sig_type=std_logic lab=pi}
C {lab_pin.sym} 2120 3470 0 0 {name=lp63 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 3500 0 0 {name=lp64 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 3500 0 0 {name=M26 l=8u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 3530 0 0 {name=lp65 sig_type=std_logic lab=vb_dac}
C {lab_pin.sym} 2500 3500 0 0 {name=lp66 sig_type=std_logic lab=pi_filtered}
C {lab_pin.sym} 2540 3470 0 0 {name=lp67 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2540 3500 0 0 {name=lp68 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3800 0 0 {name=M27 l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3830 0 0 {name=lp69 sig_type=std_logic lab=vx2}
C {lab_pin.sym} -20 3800 0 0 {name=lp70 sig_type=std_logic lab=pi}
C {lab_pin.sym} 20 3770 0 0 {name=lp71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 3800 0 0 {name=lp72 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3800 0 0 {name=M28 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3770 0 0 {name=lp73 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 400 3800 0 0 {name=lp74 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 440 3830 0 0 {name=lp75 sig_type=std_logic lab=vr2}
C {lab_pin.sym} 440 3800 0 0 {name=lp76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 840 3800 0 0 {name=R17 w=3e-6 l=11e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3770 0 0 {name=lp77 sig_type=std_logic lab=vr2}
C {lab_pin.sym} 840 3830 0 0 {name=lp78 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3800 0 0 {name=M29 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3770 0 0 {name=lp79 sig_type=std_logic lab=pi2}
C {lab_pin.sym} 1240 3800 0 0 {name=lp80 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 1280 3830 0 0 {name=lp81 sig_type=std_logic lab=vi2}
C {lab_pin.sym} 1280 3800 0 0 {name=lp82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1680 3800 0 0 {name=R18 w=2e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3770 0 0 {name=lp83 sig_type=std_logic lab=vi2}
C {lab_pin.sym} 1680 3830 0 0 {name=lp84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3800 0 0 {name=M30 l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3830 0 0 {name=lp85 sig_type=std_logic lab=pi2}
C {lab_pin.sym} 2080 3800 0 0 {name=lp86 sig_type=std_logic lab=pi2}
C {lab_pin.sym} 2120 3770 0 0 {name=lp87 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 3800 0 0 {name=lp88 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 3800 0 0 {name=M31 l=8u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 3830 0 0 {name=lp89 sig_type=std_logic lab=vb_dac}
C {lab_pin.sym} 2500 3800 0 0 {name=lp90 sig_type=std_logic lab=pi2_filtered}
C {lab_pin.sym} 2540 3770 0 0 {name=lp91 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2540 3800 0 0 {name=lp92 sig_type=std_logic lab=vcc}
T {RHIGH SCALING} -40 3380 0 0 0.4 0.4 {}
T {M23 and M24 run at the same density, so vi follows vr: the copy is PTAT times rhigh over rppd} -40 3420 0 0 0.2 0.2 {}
T {about 7 uA into vb_dac} 2570 3420 0 0 0.2 0.2 {}
T {SECOND RHIGH SCALING} -40 3680 0 0 0.4 0.4 {}
T {same pair again from the first copy: PTAT times (rhigh over rppd) squared, about -0.1 %/K} -40 3720 0 0 0.2 0.2 {}
T {about 100 uA into vb_dac} 2570 3720 0 0 0.2 0.2 {}T {GATE FILTERS} -40 3980 0 0 0.4 0.4 {}
T {The core and both scaling stages put their noise on vgp, pi and pi2. M21, M26 and M31 see those nodes through rhigh with a MIM cap to vcc, so the noise near 1 MHz stays out of vb_dac. The gates draw no current, so vb_dac keeps its DC. More C would lower the noise further but slow the start-up of the vb_dac current.} -40 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 4200 0 0 {name=R19 w=0.5e-6 l=308e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4170 0 0 {name=lp93 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 0 4230 0 0 {name=lp94 sig_type=std_logic lab=vgp_filtered}
T {1 Mohm keeps its own noise low} 50 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 4200 0 0 {name=C5 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 4170 0 0 {name=lp95 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 4230 0 0 {name=lp96 sig_type=std_logic lab=vgp_filtered}
T {2.4 pF, about 57 kHz with R19} 470 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 4200 0 0 {name=R20 w=0.5e-6 l=308e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4170 0 0 {name=lp97 sig_type=std_logic lab=pi}
C {lab_pin.sym} 840 4230 0 0 {name=lp98 sig_type=std_logic lab=pi_filtered}
T {1 Mohm, as R19} 890 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 4200 0 0 {name=C6 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 4170 0 0 {name=lp99 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 4230 0 0 {name=lp100 sig_type=std_logic lab=pi_filtered}
T {1.2 pF, about 120 kHz, small copy} 1310 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 4200 0 0 {name=R21 w=0.5e-6 l=308e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 4170 0 0 {name=lp101 sig_type=std_logic lab=pi2}
C {lab_pin.sym} 1680 4230 0 0 {name=lp102 sig_type=std_logic lab=pi2_filtered}
T {1 Mohm, as R19} 1730 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 4200 0 0 {name=C7 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 4170 0 0 {name=lp103 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2100 4230 0 0 {name=lp104 sig_type=std_logic lab=pi2_filtered}
T {2.4 pF, about 40 kHz with M31 gate} 2150 4120 0 0 0.2 0.2 {}
