* schematic
.subckt lvb_input_stage RFIN INAC B1 E1 C1 VB1 VSS
XRb VB1 B1 VSS rppd w=0.5e-6 l=3.62e-6 m=1 b=0
XQ1_1 C1 B1 E1 VSS npn13G2 nx=1
XQ1_2 C1 B1 E1 VSS npn13G2 nx=1
XQ1_3 C1 B1 E1 VSS npn13G2 nx=1
XQ1_4 C1 B1 E1 VSS npn13G2 nx=1
XQ1_5 C1 B1 E1 VSS npn13G2 nx=1
XQ1_6 C1 B1 E1 VSS npn13G2 nx=1
XQ1_7 C1 B1 E1 VSS npn13G2 nx=1
XQ1_8 C1 B1 E1 VSS npn13G2 nx=1
.ends lvb_input_stage

.subckt lvb_gain_stage IN B C VB VSS
XCc IN B cap_cmim w=8.2e-6 l=8.2e-6 m=1
XQ1 C B VSS VSS npn13G2 nx=1
XQ2 C B VSS VSS npn13G2 nx=1
XQ3 C B VSS VSS npn13G2 nx=1
.ends lvb_gain_stage

.subckt lvb_ptat VDD VSS PBIAS
XQA1 vbq vbq VSS VSS npn13G2 nx=1
XMP1 PBIAS PBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XMP2 vbq PBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XMS sense PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMK PBIAS kick VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
.ends lvb_ptat

.subckt lvb_bias_dist VDD VSS PBIAS HG VB1 VB2 VB3
XML1A d1a PBIAS VDD VDD sg13_lv_pmos w=96u l=2u ng=24 m=1
XMS1A VB1 VSS d1a VDD sg13_lv_pmos w=96u l=0.13u ng=24 m=1
XML1B d1b PBIAS VDD VDD sg13_lv_pmos w=100u l=1u ng=50 m=1
XML2A d2a PBIAS VDD VDD sg13_lv_pmos w=80u l=2u ng=20 m=1
XML2B d2b PBIAS VDD VDD sg13_lv_pmos w=64u l=1u ng=32 m=1
XML3A d3a PBIAS VDD VDD sg13_lv_pmos w=80u l=2u ng=20 m=1
XML3B d3b PBIAS VDD VDD sg13_lv_pmos w=64u l=1u ng=32 m=1
XQR1A VB1 br1 VSS VSS npn13G2 Nx=1
XQR1B VB1 br1 VSS VSS npn13G2 Nx=1
XQR2 VB2 br2 VSS VSS npn13G2 Nx=1
XQR3 VB3 br3 VSS VSS npn13G2 Nx=1
.ends lvb_bias_dist

.subckt lvb_core VDD VSS HG RFIN RFOUT INAC B1 E1 C1 C2 C3 VC1 VC2 VC3
xin RFIN INAC B1 E1 C1 VB1 VSS lvb_input_stage
xg2 C1 B2 C2 VB2 VSS lvb_gain_stage
xg3 C2 B3 C3 VB3 VSS lvb_gain_stage
xptat VDD VSS PBIAS lvb_ptat
xbias VDD VSS PBIAS HG VB1 VB2 VB3 lvb_bias_dist
XCout C3 RFOUT cap_cmim w=3.95e-6 l=3.95e-6 m=1
.ends lvb_core
