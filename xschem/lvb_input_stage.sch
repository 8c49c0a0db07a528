v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=INAC}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=B1}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=E1}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=C1}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VB1}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=Cin model=cap_cmim w=7.85e-6 l=7.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=l1 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} -200 -70 0 0 {name=l2 sig_type=std_logic lab=INAC}
T {Cin input DC block, about 95 fF, sets the input resonance with Lb, Le and the pad} -170 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=Rb w=0.5e-6 l=3.62e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} -200 70 0 0 {name=l3 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -200 130 0 0 {name=l4 sig_type=std_logic lab=B1}
T {2 kohm base feed, above the input impedance} -170 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -30 0 1 {name=l5 sig_type=std_logic lab=C1}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=B1}
C {lab_pin.sym} 120 30 0 1 {name=l7 sig_type=std_logic lab=E1}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 1 {name=l9 sig_type=std_logic lab=C1}
C {lab_pin.sym} 240 0 0 0 {name=l10 sig_type=std_logic lab=B1}
C {lab_pin.sym} 280 30 0 1 {name=l11 sig_type=std_logic lab=E1}
C {lab_pin.sym} 280 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -30 0 1 {name=l13 sig_type=std_logic lab=C1}
C {lab_pin.sym} 400 0 0 0 {name=l14 sig_type=std_logic lab=B1}
C {lab_pin.sym} 440 30 0 1 {name=l15 sig_type=std_logic lab=E1}
C {lab_pin.sym} 440 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 580 0 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 600 -30 0 1 {name=l17 sig_type=std_logic lab=C1}
C {lab_pin.sym} 560 0 0 0 {name=l18 sig_type=std_logic lab=B1}
C {lab_pin.sym} 600 30 0 1 {name=l19 sig_type=std_logic lab=E1}
C {lab_pin.sym} 600 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 0 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 -30 0 1 {name=l21 sig_type=std_logic lab=C1}
C {lab_pin.sym} 720 0 0 0 {name=l22 sig_type=std_logic lab=B1}
C {lab_pin.sym} 760 30 0 1 {name=l23 sig_type=std_logic lab=E1}
C {lab_pin.sym} 760 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l25 sig_type=std_logic lab=C1}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=B1}
C {lab_pin.sym} 920 30 0 1 {name=l27 sig_type=std_logic lab=E1}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1060 0 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l29 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1040 0 0 0 {name=l30 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1080 30 0 1 {name=l31 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1080 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1220 0 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1240 -30 0 1 {name=l33 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1200 0 0 0 {name=l34 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1240 30 0 1 {name=l35 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1240 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {Q1 is 8 unit emitters, noise optimum near 50 ohm at 3 mA} 100 60 0 0 0.2 0.2 {}
