v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=pVSS lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=pPBIAS lab=PBIAS}
C {iopin.sym} -400 -80 0 0 {name=pHG lab=HG}
C {iopin.sym} -400 -40 0 0 {name=pVB1 lab=VB1}
C {iopin.sym} -400 0 0 0 {name=pVB2 lab=VB2}
C {iopin.sym} -400 40 0 0 {name=pVB3 lab=VB3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=ML1A l=2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=d1a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {10 always-on copies of the mirror device, 10 uA per finger} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MS1A l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {dummy switch, one finger per leg finger, so every finger sees the same drop} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=ML1B l=1u w=100u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {25 high-gain copies at half the mirror's W and L, a quarter of the gate charge that a switch edge moves} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MS1B l=0.13u w=200u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l13 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=hgb}
C {lab_pin.sym} 620 170 0 1 {name=l15 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {drain switch, about 10 mV drop per finger} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QR1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l33 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1380 0 0 0 {name=l34 sig_type=std_logic lab=br1}
C {lab_pin.sym} 1420 30 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {VB1 reference, 2 units against 8 in Q1} 1460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QR1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l37 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1580 0 0 0 {name=l38 sig_type=std_logic lab=br1}
C {lab_pin.sym} 1620 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RR1 w=1e-6 l=30e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1400 170 0 0 {name=l41 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1400 230 0 0 {name=l42 sig_type=std_logic lab=br1}
T {R_ref = 4 x Rb = 8 kohm} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MIP l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l49 sig_type=std_logic lab=hgb}
C {lab_pin.sym} 2180 0 0 0 {name=l50 sig_type=std_logic lab=HG}
C {lab_pin.sym} 2220 -30 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {mode inverter, long and weak, so hgb takes about 100 ns per edge and PBIAS can follow the switches} 2260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MIN l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l53 sig_type=std_logic lab=hgb}
C {lab_pin.sym} 2180 200 0 0 {name=l54 sig_type=std_logic lab=HG}
C {lab_pin.sym} 2220 230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2200 400 0 0 {name=RPD w=0.5e-6 l=73e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 2200 370 0 0 {name=l57 sig_type=std_logic lab=HG}
C {lab_pin.sym} 2200 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {about 200 kohm, an open HG pin selects low power} 2260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CB1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l59 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 2800 30 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {VB1 bypass, about 2.4 pF} 2860 -20 0 0 0.2 0.2 {}
T {MOS as/ad/ps/pd are left at zero, the kit wrapper fills them from w and ng} -400 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2860 600 0 0 {name=CPB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2860 570 0 0 {name=lpb1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 630 0 0 {name=lpb2 sig_type=std_logic lab=PBIAS}
T {PBIAS held to VDD, about 1.4 pF, against the drain-switch kick through the leg Cgd} 2920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=ML2A l=2u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l2_1 sig_type=std_logic lab=d2a}
C {lab_pin.sym} -20 600 0 0 {name=l2_2 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 570 0 1 {name=l2_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l2_4 sig_type=std_logic lab=VDD}
T {11 always-on copies of the mirror device for stage 2, 10 uA per finger} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MS2A l=0.13u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l2_5 sig_type=std_logic lab=VB2}
C {lab_pin.sym} -20 800 0 0 {name=l2_6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 770 0 1 {name=l2_7 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 20 800 0 1 {name=l2_8 sig_type=std_logic lab=VDD}
T {dummy switch, one finger per leg finger, so every finger sees the same drop} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=ML2B l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l2_9 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 580 600 0 0 {name=l2_10 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 620 570 0 1 {name=l2_11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l2_12 sig_type=std_logic lab=VDD}
T {16 high-gain copies at half the mirror's W and L} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MS2B l=0.13u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l2_13 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 580 800 0 0 {name=l2_14 sig_type=std_logic lab=hgb}
C {lab_pin.sym} 620 770 0 1 {name=l2_15 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 620 800 0 1 {name=l2_16 sig_type=std_logic lab=VDD}
T {drain switch, about 10 mV drop per finger} 660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 600 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 570 0 1 {name=l2_17 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1380 600 0 0 {name=l2_18 sig_type=std_logic lab=br2}
C {lab_pin.sym} 1420 630 0 1 {name=l2_19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l2_20 sig_type=std_logic lab=VSS}
T {VB2 reference, 1 unit against 3 in Q2, apart from Q3's, so their area spreads are independent} 1460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=RR2 w=1e-6 l=22.5e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1400 770 0 0 {name=l2_r1 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1400 830 0 0 {name=l2_r2 sig_type=std_logic lab=br2}
T {R_ref = 3 x Rb = 6 kohm} 1460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=ML3A l=2u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l3_1 sig_type=std_logic lab=d3a}
C {lab_pin.sym} -20 1000 0 0 {name=l3_2 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 970 0 1 {name=l3_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l3_4 sig_type=std_logic lab=VDD}
T {11 always-on copies of the mirror device for stage 3, 10 uA per finger} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MS3A l=0.13u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l3_5 sig_type=std_logic lab=VB3}
C {lab_pin.sym} -20 1200 0 0 {name=l3_6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1170 0 1 {name=l3_7 sig_type=std_logic lab=d3a}
C {lab_pin.sym} 20 1200 0 1 {name=l3_8 sig_type=std_logic lab=VDD}
T {dummy switch, one finger per leg finger, so every finger sees the same drop} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=ML3B l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l3_9 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 580 1000 0 0 {name=l3_10 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 620 970 0 1 {name=l3_11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1000 0 1 {name=l3_12 sig_type=std_logic lab=VDD}
T {16 high-gain copies at half the mirror's W and L} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MS3B l=0.13u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l3_13 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 580 1200 0 0 {name=l3_14 sig_type=std_logic lab=hgb}
C {lab_pin.sym} 620 1170 0 1 {name=l3_15 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 620 1200 0 1 {name=l3_16 sig_type=std_logic lab=VDD}
T {drain switch, about 10 mV drop per finger} 660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1000 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 970 0 1 {name=l3_17 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 1380 1000 0 0 {name=l3_18 sig_type=std_logic lab=br3}
C {lab_pin.sym} 1420 1030 0 1 {name=l3_19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1000 0 1 {name=l3_20 sig_type=std_logic lab=VSS}
T {VB3 reference, 1 unit against 3 in Q3, apart from Q2's, so their area spreads are independent} 1460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=RR3 w=1e-6 l=22.5e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1400 1170 0 0 {name=l3_r1 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 1400 1230 0 0 {name=l3_r2 sig_type=std_logic lab=br3}
T {R_ref = 3 x Rb = 6 kohm} 1460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 200 0 0 {name=CB2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 170 0 0 {name=lc2a sig_type=std_logic lab=VB2}
C {lab_pin.sym} 2800 230 0 0 {name=lc2b sig_type=std_logic lab=VSS}
T {VB2 bypass, about 2.4 pF} 2860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 400 0 0 {name=CB3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=lc3a sig_type=std_logic lab=VB3}
C {lab_pin.sym} 2800 430 0 0 {name=lc3b sig_type=std_logic lab=VSS}
T {VB3 bypass, about 2.4 pF} 2860 380 0 0 0.2 0.2 {}
