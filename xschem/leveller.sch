v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LEVEL SHIFT} -40 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vddd}
T {core inverter} 50 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=track}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=hold_hv}
C {lab_pin.sym} 860 30 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=track}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {wide, 1.08 V of gate drive at slow} 890 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=track_hv}
C {lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1240 0 0 0 {name=l15 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {as M3} 1310 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=hold_hv}
C {lab_pin.sym} 1700 -30 0 0 {name=l18 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=track_hv}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vcc}
T {weak latch} 1730 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=track_hv}
C {lab_pin.sym} 2120 -30 0 0 {name=l22 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2080 0 0 0 {name=l23 sig_type=std_logic lab=hold_hv}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vcc}
T {as M5} 2150 -80 0 0 0.2 0.2 {}
T {BIAS} -40 360 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R1 w=0.5e-6 l=385e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 530 0 0 {name=l26 sig_type=std_logic lab=nbias}
T {1.25 Mohm, about 2 uA} 50 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 500 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l27 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 530 0 0 {name=l28 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 400 500 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 500 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 500 0 0 {name=M8 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 0 {name=l31 sig_type=std_logic lab=integrator_tail}
C {lab_pin.sym} 860 530 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 500 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 500 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {1/20, about 100 nA} 890 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 500 0 0 {name=M9 l=4u w=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 0 {name=l35 sig_type=std_logic lab=trim_tail}
C {lab_pin.sym} 1280 530 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1240 500 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 500 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {14x, about 28 uA} 1310 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 500 0 0 {name=R2 w=0.5e-6 l=216e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 470 0 0 {name=l39 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1680 530 0 0 {name=l40 sig_type=std_logic lab=zero}
T {0.7 Mohm} 1730 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 500 0 0 {name=R3 w=0.5e-6 l=400e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 470 0 0 {name=l41 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2100 530 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {1.3 Mohm, zero at 0.65 vcc} 2150 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 500 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 470 0 0 {name=l43 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2520 530 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {INPUT FILTERS} -40 860 0 0 0.4 0.4 {}
T {Both inputs see the same 1 ns RC, so the pair takes the mean of vpk and not the detector ripple at twice the tank frequency, which its exponential law would rectify into an offset.} -40 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1100 0 0 {name=R4 w=0.5e-6 l=6.2e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l45 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 0 1130 0 0 {name=l46 sig_type=std_logic lab=vpk_filtered}
T {20 kohm} 50 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1100 0 0 {name=C3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l47 sig_type=std_logic lab=vpk_filtered}
C {lab_pin.sym} 420 1130 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {50 fF} 470 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 1100 0 0 {name=R5 w=0.5e-6 l=6.2e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1070 0 0 {name=l49 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 840 1130 0 0 {name=l50 sig_type=std_logic lab=vrp_filtered}
T {as R4} 890 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1100 0 0 {name=C4 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 0 {name=l51 sig_type=std_logic lab=vrp_filtered}
C {lab_pin.sym} 1260 1130 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {as C3} 1310 1020 0 0 0.2 0.2 {}
T {ERROR INTEGRATOR} -40 1260 0 0 0.4 0.4 {}
T {A slow integrator on vpk against vrp. Its transconductance and C2 set the loop's crossover near 10 kHz at tt, below the 40 kHz of the pi2 gate filter in bias. While track is low both tails are cut and M15 parks the integrator at zero, so the trim current is nil and the loop starts from no correction.} -40 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l53 sig_type=std_logic lab=integrator_source}
C {lab_pin.sym} 20 1530 0 0 {name=l54 sig_type=std_logic lab=integrator_tail}
C {lab_pin.sym} -20 1500 0 0 {name=l55 sig_type=std_logic lab=track_hv}
C {lab_pin.sym} 20 1500 0 0 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1500 0 0 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 0 {name=l57 sig_type=std_logic lab=integrator_mirror}
C {lab_pin.sym} 440 1530 0 0 {name=l58 sig_type=std_logic lab=integrator_source}
C {lab_pin.sym} 400 1500 0 0 {name=l59 sig_type=std_logic lab=vrp_filtered}
C {lab_pin.sym} 440 1500 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {weak inversion, low gm} 470 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1500 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1470 0 0 {name=l61 sig_type=std_logic lab=integrator}
C {lab_pin.sym} 860 1530 0 0 {name=l62 sig_type=std_logic lab=integrator_source}
C {lab_pin.sym} 820 1500 0 0 {name=l63 sig_type=std_logic lab=vpk_filtered}
C {lab_pin.sym} 860 1500 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {as M11} 890 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1500 0 0 {name=M13 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l65 sig_type=std_logic lab=integrator_mirror}
C {lab_pin.sym} 1280 1470 0 0 {name=l66 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1240 1500 0 0 {name=l67 sig_type=std_logic lab=integrator_mirror}
C {lab_pin.sym} 1280 1500 0 0 {name=l68 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1500 0 0 {name=M14 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 0 {name=l69 sig_type=std_logic lab=integrator}
C {lab_pin.sym} 1700 1470 0 0 {name=l70 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1660 1500 0 0 {name=l71 sig_type=std_logic lab=integrator_mirror}
C {lab_pin.sym} 1700 1500 0 0 {name=l72 sig_type=std_logic lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 2100 1500 0 0 {name=C2 model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l73 sig_type=std_logic lab=integrator}
C {lab_pin.sym} 2100 1530 0 0 {name=l74 sig_type=std_logic lab=gnd}
T {6 pF} 2150 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1500 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1530 0 0 {name=l75 sig_type=std_logic lab=integrator}
C {lab_pin.sym} 2540 1470 0 0 {name=l76 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2500 1500 0 0 {name=l77 sig_type=std_logic lab=track_hv}
C {lab_pin.sym} 2540 1500 0 0 {name=l78 sig_type=std_logic lab=vcc}
T {hold switch} 2570 1420 0 0 0.2 0.2 {}
T {TRIM OUTPUT} -40 1860 0 0 0.4 0.4 {}
T {Above zero, side A sinks current from pi2 and raises the tail reference. Below zero, side B sources into pi2. The two mirrors match, so the trim is nil at balance and the noise of M9 cancels there.} -40 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=M16 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l79 sig_type=std_logic lab=trim_source}
C {lab_pin.sym} 20 2130 0 0 {name=l80 sig_type=std_logic lab=trim_tail}
C {lab_pin.sym} -20 2100 0 0 {name=l81 sig_type=std_logic lab=track_hv}
C {lab_pin.sym} 20 2100 0 0 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2100 0 0 {name=M17 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2070 0 0 {name=l83 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 440 2130 0 0 {name=l84 sig_type=std_logic lab=trim_source}
C {lab_pin.sym} 400 2100 0 0 {name=l85 sig_type=std_logic lab=integrator}
C {lab_pin.sym} 440 2100 0 0 {name=l86 sig_type=std_logic lab=gnd}
T {long, 0.5 V steering range} 470 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2100 0 0 {name=M18 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2070 0 0 {name=l87 sig_type=std_logic lab=source_gate}
C {lab_pin.sym} 860 2130 0 0 {name=l88 sig_type=std_logic lab=trim_source}
C {lab_pin.sym} 820 2100 0 0 {name=l89 sig_type=std_logic lab=zero}
C {lab_pin.sym} 860 2100 0 0 {name=l90 sig_type=std_logic lab=gnd}
T {as M17} 890 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2100 0 0 {name=M19 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 0 {name=l91 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1280 2070 0 0 {name=l92 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1240 2100 0 0 {name=l93 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1280 2100 0 0 {name=l94 sig_type=std_logic lab=vcc}
T {wide for drain headroom} 1310 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2100 0 0 {name=M20 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2130 0 0 {name=l95 sig_type=std_logic lab=sink_mirror}
C {lab_pin.sym} 1700 2070 0 0 {name=l96 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1660 2100 0 0 {name=l97 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1700 2100 0 0 {name=l98 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2100 0 0 {name=M21 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 0 {name=l99 sig_type=std_logic lab=sink_mirror}
C {lab_pin.sym} 2120 2130 0 0 {name=l100 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2080 2100 0 0 {name=l101 sig_type=std_logic lab=sink_mirror}
C {lab_pin.sym} 2120 2100 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 2100 0 0 {name=M22 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2070 0 0 {name=l103 sig_type=std_logic lab=trim}
C {lab_pin.sym} 2540 2130 0 0 {name=l104 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2500 2100 0 0 {name=l105 sig_type=std_logic lab=sink_mirror}
C {lab_pin.sym} 2540 2100 0 0 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2500 0 0 {name=M23 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l107 sig_type=std_logic lab=source_gate}
C {lab_pin.sym} 20 2470 0 0 {name=l108 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 2500 0 0 {name=l109 sig_type=std_logic lab=source_gate}
C {lab_pin.sym} 20 2500 0 0 {name=l110 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2500 0 0 {name=M24 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2530 0 0 {name=l111 sig_type=std_logic lab=trim}
C {lab_pin.sym} 440 2470 0 0 {name=l112 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 2500 0 0 {name=l113 sig_type=std_logic lab=source_gate}
C {lab_pin.sym} 440 2500 0 0 {name=l114 sig_type=std_logic lab=vcc}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vpk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vrp}
C {ipin.sym} -400 80 0 0 {name=p3 lab=track}
C {iopin.sym} -400 120 0 0 {name=p4 lab=trim}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vddd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=gnd}
