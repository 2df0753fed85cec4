v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QHp model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bhp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=midp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {Nx=8: 2.7 mA top code near half peak-fT density} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QLp model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=midp}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=blp}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=emp}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {Nx=8: low re, so gm sets the Colpitts optimum near 2.8 mA} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1p model=cap_cmim w=13.75e-6 l=13.75e-6 spiceprefix=X m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 30 0 0 {name=l10 sig_type=std_logic lab=emp}
T {285 fF: C1, ke = 0.23, Cs 219 fF lets the extracted tank reach 13.94 GHz at slow} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2p model=cap_cmim w=25.15e-6 l=25.15e-6 spiceprefix=X m=1}
C {lab_pin.sym} 300 170 0 0 {name=l11 sig_type=std_logic lab=emp}
C {lab_pin.sym} 300 230 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {950 fF: C2, CT = 1.24 pF per side} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CB1p model=cap_cmim w=5.7e-6 l=5.7e-6 spiceprefix=X m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 -170 0 0 {name=l14 sig_type=std_logic lab=bhp}
T {50 fF: with the Cbc of QH the upper base takes about half the swing, so both devices see the same Vce swing} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=CB2p model=cap_cmim w=6.8e-6 l=6.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l15 sig_type=std_logic lab=bhp}
C {lab_pin.sym} 300 -370 0 0 {name=l16 sig_type=std_logic lab=vcc}
T {70 fF: divider bottom, returned to vcc} 340 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -200 0 0 {name=RBHp model=rhigh w=0.5e-6 l=1.8e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 600 -230 0 0 {name=l17 sig_type=std_logic lab=vb_hi}
C {lab_pin.sym} 600 -170 0 0 {name=l18 sig_type=std_logic lab=bhp}
T {5 kohm: far above the divider at 13.5 GHz} 640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RBLp model=rppd w=1e-6 l=0.5e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 600 170 0 0 {name=l19 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 600 230 0 0 {name=l20 sig_type=std_logic lab=blp}
T {about 170 ohm: base stopper} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CBLp model=cap_cmim w=25.8e-6 l=25.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 600 370 0 0 {name=l21 sig_type=std_logic lab=blp}
C {lab_pin.sym} 600 430 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {1 pF: lower base at AC ground} 640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QHn model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 920 -30 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=bhn}
C {lab_pin.sym} 920 30 0 0 {name=l31 sig_type=std_logic lab=midn}
C {lab_pin.sym} 920 0 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=QLn model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 920 170 0 0 {name=l33 sig_type=std_logic lab=midn}
C {lab_pin.sym} 880 200 0 0 {name=l34 sig_type=std_logic lab=bln}
C {lab_pin.sym} 920 230 0 0 {name=l35 sig_type=std_logic lab=emn}
C {lab_pin.sym} 920 200 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1n model=cap_cmim w=13.75e-6 l=13.75e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 30 0 0 {name=l38 sig_type=std_logic lab=emn}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C2n model=cap_cmim w=25.15e-6 l=25.15e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l39 sig_type=std_logic lab=emn}
C {lab_pin.sym} 1200 230 0 0 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=CB1n model=cap_cmim w=5.7e-6 l=5.7e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 -170 0 0 {name=l42 sig_type=std_logic lab=bhn}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=CB2n model=cap_cmim w=6.8e-6 l=6.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1200 -430 0 0 {name=l43 sig_type=std_logic lab=bhn}
C {lab_pin.sym} 1200 -370 0 0 {name=l44 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rhigh.sym} 1500 -200 0 0 {name=RBHn model=rhigh w=0.5e-6 l=1.8e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1500 -230 0 0 {name=l45 sig_type=std_logic lab=vb_hi}
C {lab_pin.sym} 1500 -170 0 0 {name=l46 sig_type=std_logic lab=bhn}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RBLn model=rppd w=1e-6 l=0.5e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1500 170 0 0 {name=l47 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 1500 230 0 0 {name=l48 sig_type=std_logic lab=bln}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CBLn model=cap_cmim w=25.8e-6 l=25.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l49 sig_type=std_logic lab=bln}
C {lab_pin.sym} 1500 430 0 0 {name=l50 sig_type=std_logic lab=gnd}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=emp}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=emn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vb_hi}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vb_lo}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=gnd}
