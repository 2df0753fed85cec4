v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_svaricap.sym} 0 0 0 0 {name=CV model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=3 spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 0 -30 0 0 {name=l2 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 40 0 0 0 {name=l3 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {Nx=3: 49 to 22 fF differential at the tank, 1.5 bank steps} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=CCP model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -200 30 0 0 {name=l6 sig_type=std_logic lab=gatep}
T {600 fF: coupling, gates biased apart from the tank} -160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCN model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 30 0 0 {name=l8 sig_type=std_logic lab=gaten}
C {sg13g2_pr/rhigh.sym} -200 300 0 0 {name=RGP model=rhigh w=0.5e-6 l=3.7e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} -200 270 0 0 {name=l9 sig_type=std_logic lab=vg_var}
C {lab_pin.sym} -200 330 0 0 {name=l10 sig_type=std_logic lab=gatep}
T {12 kohm: gate bias. Its thermal noise at 1 MHz is most of the varactor bias noise, and halving it costs 1.5 % of R_p} -160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 300 0 0 {name=RGN model=rhigh w=0.5e-6 l=3.7e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 200 270 0 0 {name=l11 sig_type=std_logic lab=vg_var}
C {lab_pin.sym} 200 330 0 0 {name=l12 sig_type=std_logic lab=gaten}
C {sg13g2_pr/cap_cpara.sym} 400 -200 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 -170 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {tank wiring estimate} 440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 -170 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CA0 model=cap_cmim w=5.6e-6 l=5.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 30 0 0 {name=l18 sig_type=std_logic lab=xa0}
T {48 fF: one 19 fF differential step} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MS0 model=sg13_hv_nmos w=40e-6 l=0.45e-6 ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=xa0}
C {lab_pin.sym} 1180 0 0 0 {name=l20 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=xb0}
C {lab_pin.sym} 1220 0 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {w=40u: 5 fF off, so band 0 reaches 14 GHz at slow; switch Q near 14 at 13.5 GHz} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CB0 model=cap_cmim w=5.6e-6 l=5.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l23 sig_type=std_logic lab=xb0}
C {lab_pin.sym} 1400 30 0 0 {name=l24 sig_type=std_logic lab=outn}
C {sg13g2_pr/rhigh.sym} 1000 300 0 0 {name=RA0 model=rhigh w=0.5e-6 l=7.4e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1000 270 0 0 {name=l25 sig_type=std_logic lab=xa0}
C {lab_pin.sym} 1000 330 0 0 {name=l26 sig_type=std_logic lab=hold0}
T {24 kohm: holds the switch at vcc when off, at ground when on} 1040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 300 0 0 {name=RB0 model=rhigh w=0.5e-6 l=7.4e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1400 270 0 0 {name=l27 sig_type=std_logic lab=xb0}
C {lab_pin.sym} 1400 330 0 0 {name=l28 sig_type=std_logic lab=hold0}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CA1 model=cap_cmim w=5.6e-6 l=5.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 30 0 0 {name=l30 sig_type=std_logic lab=xa1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MS1 model=sg13_hv_nmos w=40e-6 l=0.45e-6 ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l31 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1780 0 0 0 {name=l32 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1820 30 0 0 {name=l33 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 1820 0 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CB1 model=cap_cmim w=5.6e-6 l=5.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l35 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 2000 30 0 0 {name=l36 sig_type=std_logic lab=outn}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=RA1 model=rhigh w=0.5e-6 l=7.4e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 1600 270 0 0 {name=l37 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1600 330 0 0 {name=l38 sig_type=std_logic lab=hold1}
C {sg13g2_pr/rhigh.sym} 2000 300 0 0 {name=RB1 model=rhigh w=0.5e-6 l=7.4e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 2000 270 0 0 {name=l39 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 2000 330 0 0 {name=l40 sig_type=std_logic lab=hold1}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CA2 model=cap_cmim w=5.6e-6 l=5.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2200 30 0 0 {name=l42 sig_type=std_logic lab=xa2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MS2 model=sg13_hv_nmos w=40e-6 l=0.45e-6 ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l43 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 2380 0 0 0 {name=l44 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 2420 30 0 0 {name=l45 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 2420 0 0 0 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CB2 model=cap_cmim w=5.6e-6 l=5.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l47 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 2600 30 0 0 {name=l48 sig_type=std_logic lab=outn}
C {sg13g2_pr/rhigh.sym} 2200 300 0 0 {name=RA2 model=rhigh w=0.5e-6 l=7.4e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 2200 270 0 0 {name=l49 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 2200 330 0 0 {name=l50 sig_type=std_logic lab=hold1}
C {sg13g2_pr/rhigh.sym} 2600 300 0 0 {name=RB2 model=rhigh w=0.5e-6 l=7.4e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 2600 270 0 0 {name=l51 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 2600 330 0 0 {name=l52 sig_type=std_logic lab=hold1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MNL0 model=sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l53 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 2980 200 0 0 {name=l54 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 3020 230 0 0 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3020 200 0 0 {name=l56 sig_type=std_logic lab=gnd}
T {pulls hold low from a 1.08 V gate} 3040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 0 0 0 {name=RL0 model=rhigh w=0.5e-6 l=73.5e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 3000 -30 0 0 {name=l57 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3000 30 0 0 {name=l58 sig_type=std_logic lab=hold0}
T {200 kohm pull-up, 16 uA while the bit is set} 3040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=MPG0 model=sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l59 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 3180 0 0 0 {name=l60 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 3220 -30 0 0 {name=l61 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3220 0 0 0 {name=l62 sig_type=std_logic lab=vcc}
T {switch gate driver} 3240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 200 0 0 {name=MNG0 model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l63 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 3180 200 0 0 {name=l64 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 3220 230 0 0 {name=l65 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3220 200 0 0 {name=l66 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 200 0 0 {name=MNL1 model=sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 3720 170 0 0 {name=l67 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 3680 200 0 0 {name=l68 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 3720 230 0 0 {name=l69 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3720 200 0 0 {name=l70 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 3700 0 0 0 {name=RL1 model=rhigh w=0.5e-6 l=73.5e-6 spiceprefix=X b=0 m=1 body=gnd}
C {lab_pin.sym} 3700 -30 0 0 {name=l71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3700 30 0 0 {name=l72 sig_type=std_logic lab=hold1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 0 0 0 {name=MPG1 model=sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 3920 30 0 0 {name=l73 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 3880 0 0 0 {name=l74 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 3920 -30 0 0 {name=l75 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3920 0 0 0 {name=l76 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 200 0 0 {name=MNG1 model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 3920 170 0 0 {name=l77 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 3880 200 0 0 {name=l78 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 3920 230 0 0 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3920 200 0 0 {name=l80 sig_type=std_logic lab=gnd}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vtune}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vg_var}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=band[1]}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=band[0]}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vddd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=gnd}
