v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BASE LEVEL} -40 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {100 uA diode} 50 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {1:1 copy} 470 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1 w=1e-6 l=9.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=vbb}
T {vbb = vcc - 240 mV at tt, 200 mV at slow: Vbc margin at the top code} 890 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l11 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 30 0 0 {name=l12 sig_type=std_logic lab=vbb}
T {holds vbb to vcc} 1310 -80 0 0 0.2 0.2 {}
T {P SIDE} -40 340 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=CP1 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 510 0 0 {name=l14 sig_type=std_logic lab=tapp}
T {15.5 fF, tap of about 0.48 with the larger follower input} 50 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 480 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l15 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 420 510 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {wire load} 470 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 480 0 0 {name=RP1 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 450 0 0 {name=l17 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 840 510 0 0 {name=l18 sig_type=std_logic lab=tapp}
T {5 kohm, drops about 40 mV of base current} 890 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 480 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1280 450 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1240 480 0 0 {name=l20 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 1280 510 0 0 {name=l21 sig_type=std_logic lab=bufp}
C {lab_pin.sym} 1280 480 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {Nx = 5: less collector resistance keeps the inner Vbc under 0.3 V at the top-code swing} 1310 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 480 0 0 {name=RP2 w=10e-6 l=17.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 450 0 0 {name=l23 sig_type=std_logic lab=bufp}
C {lab_pin.sym} 1680 510 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {450 ohm for 5 mA, less capacitance than an NMOS sink} 1730 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 480 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 450 0 0 {name=l25 sig_type=std_logic lab=bufp}
C {lab_pin.sym} 2100 510 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {wire load} 2150 400 0 0 0.2 0.2 {}
T {N SIDE} -40 820 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CN1 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 990 0 0 {name=l28 sig_type=std_logic lab=tapn}
C {sg13g2_pr/cap_cpara.sym} 420 960 0 0 {name=CN2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l29 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 420 990 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 840 960 0 0 {name=RN1 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 930 0 0 {name=l31 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 840 990 0 0 {name=l32 sig_type=std_logic lab=tapn}
C {sg13g2_pr/npn13G2.sym} 1260 960 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1280 930 0 0 {name=l33 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1240 960 0 0 {name=l34 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 1280 990 0 0 {name=l35 sig_type=std_logic lab=bufn}
C {lab_pin.sym} 1280 960 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1680 960 0 0 {name=RN2 w=10e-6 l=17.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 930 0 0 {name=l37 sig_type=std_logic lab=bufn}
C {lab_pin.sym} 1680 990 0 0 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2100 960 0 0 {name=CN3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 930 0 0 {name=l39 sig_type=std_logic lab=bufn}
C {lab_pin.sym} 2100 990 0 0 {name=l40 sig_type=std_logic lab=gnd}
C {iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=outn}
C {opin.sym} -400 80 0 0 {name=p3 lab=bufp}
C {opin.sym} -400 120 0 0 {name=p4 lab=bufn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ib_buf}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 240 0 0 {name=p7 lab=gnd}
