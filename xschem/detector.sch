v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIGNAL FOLLOWERS} -60 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bp}
T {15 fF, 0.6 of the swing at the base, 6 fF on the tank} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C2 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=bn}
T {15 fF, as C1} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 0 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=bp}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=gnd}
T {base wire} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 0 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1260 30 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {base wire} 1200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l9 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 1660 0 0 0 {name=l10 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1700 30 0 0 {name=l11 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1700 0 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {Nx=1 for the least base capacitance} 1620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 2080 0 0 0 {name=l14 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2120 30 0 0 {name=l15 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 2120 0 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {Nx=1, as Q1} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=bp}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=vb}
T {30 kohm feed, little tank loss} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 300 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 270 0 0 {name=l19 sig_type=std_logic lab=bn}
C {lab_pin.sym} 420 330 0 0 {name=l20 sig_type=std_logic lab=vb}
T {30 kohm feed} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 300 0 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l21 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 840 330 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {0.3 pF hold, 0.1 V/ns at 30 uA} 780 350 0 0 0.2 0.2 {}
T {BASE DIVIDER} -60 650 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R3 w=3e-6 l=65e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l23 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 830 0 0 {name=l24 sig_type=std_logic lab=vr}
T {half unit, replica base vr = vref - 130 mV} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 800 0 0 {name=R4 w=3e-6 l=130e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 770 0 0 {name=l25 sig_type=std_logic lab=vb}
C {lab_pin.sym} 420 830 0 0 {name=l26 sig_type=std_logic lab=div1}
T {60 kohm unit, w=3u for matching} 360 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 800 0 0 {name=R5 w=3e-6 l=130e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 770 0 0 {name=l27 sig_type=std_logic lab=div1}
C {lab_pin.sym} 840 830 0 0 {name=l28 sig_type=std_logic lab=div2}
C {sg13g2_pr/rhigh.sym} 1260 800 0 0 {name=R6 w=3e-6 l=130e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 770 0 0 {name=l29 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1260 830 0 0 {name=l30 sig_type=std_logic lab=div3}
C {sg13g2_pr/rhigh.sym} 1680 800 0 0 {name=R7 w=3e-6 l=130e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 770 0 0 {name=l31 sig_type=std_logic lab=div3}
C {lab_pin.sym} 1680 830 0 0 {name=l32 sig_type=std_logic lab=div4}
C {sg13g2_pr/rhigh.sym} 2100 800 0 0 {name=R8 w=3e-6 l=130e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 770 0 0 {name=l33 sig_type=std_logic lab=div4}
C {lab_pin.sym} 2100 830 0 0 {name=l34 sig_type=std_logic lab=div5}
C {sg13g2_pr/rhigh.sym} 0 1100 0 0 {name=R9 w=3e-6 l=130e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l35 sig_type=std_logic lab=div5}
C {lab_pin.sym} 0 1130 0 0 {name=l36 sig_type=std_logic lab=div6}
C {sg13g2_pr/rhigh.sym} 420 1100 0 0 {name=R10 w=3e-6 l=130e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1070 0 0 {name=l37 sig_type=std_logic lab=div6}
C {lab_pin.sym} 420 1130 0 0 {name=l38 sig_type=std_logic lab=div7}
C {sg13g2_pr/rhigh.sym} 840 1100 0 0 {name=R11 w=3e-6 l=130e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1070 0 0 {name=l39 sig_type=std_logic lab=div7}
C {lab_pin.sym} 840 1130 0 0 {name=l40 sig_type=std_logic lab=div8}
C {sg13g2_pr/rhigh.sym} 1260 1100 0 0 {name=R12 w=3e-6 l=130e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1070 0 0 {name=l41 sig_type=std_logic lab=div8}
C {lab_pin.sym} 1260 1130 0 0 {name=l42 sig_type=std_logic lab=div9}
C {sg13g2_pr/rhigh.sym} 1680 1100 0 0 {name=R13 w=3e-6 l=65e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1070 0 0 {name=l43 sig_type=std_logic lab=div9}
C {lab_pin.sym} 1680 1130 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {half unit, eleven units in all} 1620 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1100 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1070 0 0 {name=l45 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2100 1130 0 0 {name=l46 sig_type=std_logic lab=gnd}
T {100 fF filters the tap} 2040 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2520 800 0 0 {name=R16 w=3e-6 l=130e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 770 0 0 {name=l97 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2520 830 0 0 {name=l98 sig_type=std_logic lab=vb}
T {vr - vb = vref/11 sets the trip; both sit 130 mV lower for Vbc headroom at the top code} 2460 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 1100 0 0 {name=C6 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1070 0 0 {name=l99 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2520 1130 0 0 {name=l100 sig_type=std_logic lab=gnd}
T {100 fF holds vr against strobe kicks} 2460 1150 0 0 0.2 0.2 {}
T {REPLICA} -60 1450 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1570 0 0 {name=l47 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} -20 1600 0 0 {name=l48 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 1630 0 0 {name=l49 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 20 1600 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {55 uA, 3.7 times the mean density of Q1} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 1570 0 0 {name=l51 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 400 1600 0 0 {name=l52 sig_type=std_logic lab=vr}
C {lab_pin.sym} 440 1630 0 0 {name=l53 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 440 1600 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {second device halves the mismatch} 360 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1600 0 0 {name=R14 w=1e-6 l=10e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1570 0 0 {name=l55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840 1630 0 0 {name=l56 sig_type=std_logic lab=replica_collector}
T {2.6 kohm takes 0.3 V of Vce at high vcc} 780 1650 0 0 0.2 0.2 {}
T {COLLECTOR SUPPLY} -60 1950 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 2100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2070 0 0 {name=l57 sig_type=std_logic lab=supply_collector}
C {lab_pin.sym} -20 2100 0 0 {name=l58 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 2130 0 0 {name=l59 sig_type=std_logic lab=vcf_low}
C {lab_pin.sym} 20 2100 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {vcf_low is vref less one Vbe} -60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2100 0 0 {name=R15 w=1e-6 l=11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2070 0 0 {name=l61 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 2130 0 0 {name=l62 sig_type=std_logic lab=supply_collector}
T {2.9 kohm, as R14} 360 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 2100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 2070 0 0 {name=l63 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 820 2100 0 0 {name=l64 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 860 2130 0 0 {name=l65 sig_type=std_logic lab=vcf_low}
C {lab_pin.sym} 860 2100 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {diode lifts vcf back to about vref} 780 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2100 0 0 {name=C5 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2070 0 0 {name=l67 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 1260 2130 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {1 pF takes the collector pulses} 1200 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2100 0 0 {name=M1 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2130 0 0 {name=l69 sig_type=std_logic lab=feed_gate}
C {lab_pin.sym} 1660 2100 0 0 {name=l70 sig_type=std_logic lab=feed_gate}
C {lab_pin.sym} 1700 2070 0 0 {name=l71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1700 2100 0 0 {name=l72 sig_type=std_logic lab=vcc}
T {20 uA diode, wide for headroom} 1620 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2100 0 0 {name=M2 l=1u w=10u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 0 {name=l73 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 2080 2100 0 0 {name=l74 sig_type=std_logic lab=feed_gate}
C {lab_pin.sym} 2120 2070 0 0 {name=l75 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 2100 0 0 {name=l76 sig_type=std_logic lab=vcc}
T {60 uA feed, 0.25 V headroom at slow} 2040 2150 0 0 0.2 0.2 {}
T {CURRENT SINKS} -60 2450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=M3 l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l77 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} -20 2600 0 0 {name=l78 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 20 2630 0 0 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 2600 0 0 {name=l80 sig_type=std_logic lab=gnd}
T {unit 2u/2u at 10 uA} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2600 0 0 {name=M4 l=2u w=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2570 0 0 {name=l81 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 400 2600 0 0 {name=l82 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 440 2630 0 0 {name=l83 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 2600 0 0 {name=l84 sig_type=std_logic lab=gnd}
T {30 uA hold sink} 360 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2600 0 0 {name=M5 l=2u w=2u ng=1 m=11 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2570 0 0 {name=l85 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 820 2600 0 0 {name=l86 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 860 2630 0 0 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 2600 0 0 {name=l88 sig_type=std_logic lab=gnd}
T {110 uA replica sink} 780 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2600 0 0 {name=M6 l=2u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 0 {name=l89 sig_type=std_logic lab=vcf_low}
C {lab_pin.sym} 1240 2600 0 0 {name=l90 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 1280 2630 0 0 {name=l91 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1280 2600 0 0 {name=l92 sig_type=std_logic lab=gnd}
T {80 uA, covers the feed} 1200 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2600 0 0 {name=M7 l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 0 {name=l93 sig_type=std_logic lab=feed_gate}
C {lab_pin.sym} 1660 2600 0 0 {name=l94 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 1700 2630 0 0 {name=l95 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 2600 0 0 {name=l96 sig_type=std_logic lab=gnd}
T {20 uA into M1} 1620 2650 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vref}
C {opin.sym} -400 120 0 0 {name=p4 lab=vpk}
C {opin.sym} -400 160 0 0 {name=p5 lab=vrp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ib_det}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 280 0 0 {name=p8 lab=gnd}
