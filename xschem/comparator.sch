v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -60 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {unit 2u/2u at 10 uA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {20 uA preamp tail} 360 50 0 0 0.2 0.2 {}
T {PREAMP} -60 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M3 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l9 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 500 0 0 {name=l10 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 20 530 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 500 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {20 um2 for offset, W/L of 80 for a gain of 10 at 4 fF more on vpk} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 500 0 0 {name=M4 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l13 sig_type=std_logic lab=dp}
C {lab_pin.sym} 400 500 0 0 {name=l14 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 440 530 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 500 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {as M3} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 500 0 0 {name=M5 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 0 {name=l17 sig_type=std_logic lab=pan}
C {lab_pin.sym} 820 500 0 0 {name=l18 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 860 530 0 0 {name=l19 sig_type=std_logic lab=dn}
C {lab_pin.sym} 860 500 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {cascode keeps latch kick off vpk} 780 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 500 0 0 {name=M6 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 0 {name=l21 sig_type=std_logic lab=pap}
C {lab_pin.sym} 1240 500 0 0 {name=l22 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 530 0 0 {name=l23 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1280 500 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {as M5} 1200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 500 0 0 {name=R1 w=0.5e-6 l=106e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 470 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1680 530 0 0 {name=l26 sig_type=std_logic lab=pan}
T {60 kohm, gain of 8, rppd for a flat drop} 1620 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=R2 w=0.5e-6 l=106e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 470 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2100 530 0 0 {name=l28 sig_type=std_logic lab=pap}
T {as R1} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l29 sig_type=std_logic lab=pan}
C {lab_pin.sym} 0 830 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {wire to latch} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 800 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l31 sig_type=std_logic lab=pap}
C {lab_pin.sym} 420 830 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {wire to latch} 360 850 0 0 0.2 0.2 {}
T {CLOCK LEVEL SHIFT} -60 1150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l33 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 1300 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1330 0 0 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1300 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {drives the gate of M12} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 0 {name=l37 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 400 1300 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 1270 0 0 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 440 1300 0 0 {name=l40 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l41 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 820 1300 0 0 {name=l42 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 1330 0 0 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 1300 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {drives the gate of M11} 780 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 0 {name=l45 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1240 1300 0 0 {name=l46 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 1270 0 0 {name=l47 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 1300 0 0 {name=l48 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1300 0 0 {name=M11 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l49 sig_type=std_logic lab=lsa}
C {lab_pin.sym} 1660 1300 0 0 {name=l50 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1700 1330 0 0 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 1300 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {wide, 1.08 V gate drive at slow} 1620 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=M12 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l53 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 2080 1300 0 0 {name=l54 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2120 1330 0 0 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 1300 0 0 {name=l56 sig_type=std_logic lab=gnd}
T {as M11, lsb falls with clk} 2040 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=M13 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l57 sig_type=std_logic lab=lsa}
C {lab_pin.sym} -20 1600 0 0 {name=l58 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 20 1570 0 0 {name=l59 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1600 0 0 {name=l60 sig_type=std_logic lab=vcc}
T {long, loses the fight to M11} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=M14 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 0 {name=l61 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 400 1600 0 0 {name=l62 sig_type=std_logic lab=lsa}
C {lab_pin.sym} 440 1570 0 0 {name=l63 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 440 1600 0 0 {name=l64 sig_type=std_logic lab=vcc}
T {as M13} 360 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l65 sig_type=std_logic lab=clke}
C {lab_pin.sym} 820 1600 0 0 {name=l66 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 860 1630 0 0 {name=l67 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 1600 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {clke is high while clk is low} 780 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=M16 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1630 0 0 {name=l69 sig_type=std_logic lab=clke}
C {lab_pin.sym} 1240 1600 0 0 {name=l70 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1280 1570 0 0 {name=l71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 1600 0 0 {name=l72 sig_type=std_logic lab=vcc}
T {drives the latch tail and precharge} 1200 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 0 {name=l73 sig_type=std_logic lab=clke}
C {lab_pin.sym} 1680 1630 0 0 {name=l74 sig_type=std_logic lab=gnd}
T {strobe wire} 1620 1650 0 0 0.2 0.2 {}
T {LATCH} -60 1950 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=M17 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l75 sig_type=std_logic lab=lt}
C {lab_pin.sym} -20 2100 0 0 {name=l76 sig_type=std_logic lab=clke}
C {lab_pin.sym} 20 2130 0 0 {name=l77 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 2100 0 0 {name=l78 sig_type=std_logic lab=gnd}
T {tail switch, as wide as M18} -60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2100 0 0 {name=M18 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2070 0 0 {name=l79 sig_type=std_logic lab=xn}
C {lab_pin.sym} 400 2100 0 0 {name=l80 sig_type=std_logic lab=pap}
C {lab_pin.sym} 440 2130 0 0 {name=l81 sig_type=std_logic lab=lt}
C {lab_pin.sym} 440 2100 0 0 {name=l82 sig_type=std_logic lab=gnd}
T {8u/0.45u, its offset divided by 10} 360 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2100 0 0 {name=M19 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2070 0 0 {name=l83 sig_type=std_logic lab=xp}
C {lab_pin.sym} 820 2100 0 0 {name=l84 sig_type=std_logic lab=pan}
C {lab_pin.sym} 860 2130 0 0 {name=l85 sig_type=std_logic lab=lt}
C {lab_pin.sym} 860 2100 0 0 {name=l86 sig_type=std_logic lab=gnd}
T {as M18} 780 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2100 0 0 {name=M20 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2070 0 0 {name=l87 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1240 2100 0 0 {name=l88 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1280 2130 0 0 {name=l89 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1280 2100 0 0 {name=l90 sig_type=std_logic lab=gnd}
T {4u against the inverter and precharge load} 1200 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2100 0 0 {name=M21 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2070 0 0 {name=l91 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1660 2100 0 0 {name=l92 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1700 2130 0 0 {name=l93 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1700 2100 0 0 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2100 0 0 {name=M22 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 0 {name=l95 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2080 2100 0 0 {name=l96 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2120 2070 0 0 {name=l97 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 2100 0 0 {name=l98 sig_type=std_logic lab=vcc}
T {2u, regenerates before set and rst glitch} 2040 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=M23 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l99 sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 2400 0 0 {name=l100 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 2370 0 0 {name=l101 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 2400 0 0 {name=l102 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2400 0 0 {name=M24 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2430 0 0 {name=l103 sig_type=std_logic lab=ln}
C {lab_pin.sym} 400 2400 0 0 {name=l104 sig_type=std_logic lab=clke}
C {lab_pin.sym} 440 2370 0 0 {name=l105 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 440 2400 0 0 {name=l106 sig_type=std_logic lab=vcc}
T {precharge, 5 ns to reset the wider latch} 360 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2400 0 0 {name=M25 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2430 0 0 {name=l107 sig_type=std_logic lab=lp}
C {lab_pin.sym} 820 2400 0 0 {name=l108 sig_type=std_logic lab=clke}
C {lab_pin.sym} 860 2370 0 0 {name=l109 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 860 2400 0 0 {name=l110 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2400 0 0 {name=M26 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2430 0 0 {name=l111 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1240 2400 0 0 {name=l112 sig_type=std_logic lab=clke}
C {lab_pin.sym} 1280 2370 0 0 {name=l113 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 2400 0 0 {name=l114 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2400 0 0 {name=M27 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2430 0 0 {name=l115 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1660 2400 0 0 {name=l116 sig_type=std_logic lab=clke}
C {lab_pin.sym} 1700 2370 0 0 {name=l117 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1700 2400 0 0 {name=l118 sig_type=std_logic lab=vcc}
T {SET AND RESET} -60 2750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2900 0 0 {name=M28 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2870 0 0 {name=l119 sig_type=std_logic lab=set}
C {lab_pin.sym} -20 2900 0 0 {name=l120 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 2930 0 0 {name=l121 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 2900 0 0 {name=l122 sig_type=std_logic lab=gnd}
T {1.6u/3u, threshold kept, set rises in 0.1 ns} -60 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2900 0 0 {name=M29 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2930 0 0 {name=l123 sig_type=std_logic lab=set}
C {lab_pin.sym} 400 2900 0 0 {name=l124 sig_type=std_logic lab=ln}
C {lab_pin.sym} 440 2870 0 0 {name=l125 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 440 2900 0 0 {name=l126 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2900 0 0 {name=M30 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2870 0 0 {name=l127 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 2900 0 0 {name=l128 sig_type=std_logic lab=lp}
C {lab_pin.sym} 860 2930 0 0 {name=l129 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 2900 0 0 {name=l130 sig_type=std_logic lab=gnd}
T {as M28} 780 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2900 0 0 {name=M31 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2930 0 0 {name=l131 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1240 2900 0 0 {name=l132 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1280 2870 0 0 {name=l133 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 2900 0 0 {name=l134 sig_type=std_logic lab=vcc}
T {HOLD LATCH} -60 3250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3400 0 0 {name=M32 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l135 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} -20 3400 0 0 {name=l136 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 3430 0 0 {name=l137 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 3400 0 0 {name=l138 sig_type=std_logic lab=gnd}
T {overpowers M37} -60 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3400 0 0 {name=M33 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3370 0 0 {name=l139 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 400 3400 0 0 {name=l140 sig_type=std_logic lab=rst}
C {lab_pin.sym} 440 3430 0 0 {name=l141 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 3400 0 0 {name=l142 sig_type=std_logic lab=gnd}
T {pulls cmp down directly} 360 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3400 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3370 0 0 {name=l143 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 820 3400 0 0 {name=l144 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 860 3430 0 0 {name=l145 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 3400 0 0 {name=l146 sig_type=std_logic lab=gnd}
T {keeper} 780 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3400 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3430 0 0 {name=l147 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1240 3400 0 0 {name=l148 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 1280 3370 0 0 {name=l149 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 3400 0 0 {name=l150 sig_type=std_logic lab=vddd}
T {raises cmp into 10 fF} 1200 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3400 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3370 0 0 {name=l151 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 1660 3400 0 0 {name=l152 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1700 3430 0 0 {name=l153 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 3400 0 0 {name=l154 sig_type=std_logic lab=gnd}
T {keeper} 1620 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3400 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3430 0 0 {name=l155 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 2080 3400 0 0 {name=l156 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2120 3370 0 0 {name=l157 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 3400 0 0 {name=l158 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3700 0 0 {name=M38 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3670 0 0 {name=l159 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 3700 0 0 {name=l160 sig_type=std_logic lab=set}
C {lab_pin.sym} 860 3730 0 0 {name=l161 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 860 3700 0 0 {name=l162 sig_type=std_logic lab=gnd}
T {raises cmp directly, no wait for cmpb} 780 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3700 0 0 {name=M39 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3670 0 0 {name=l163 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1240 3700 0 0 {name=l164 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1280 3730 0 0 {name=l165 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 1280 3700 0 0 {name=l166 sig_type=std_logic lab=gnd}
T {as M38} 1200 3750 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vpk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vrp}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {opin.sym} -400 120 0 0 {name=p4 lab=cmp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ib_cmp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vddd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=gnd}
