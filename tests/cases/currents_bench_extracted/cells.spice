* extracted
.subckt lvb_core VDD VSS HG RFIN RFOUT INAC B1 E1 C1 C2 C3 VC1 VC2 VC3
X10 C1 B1 E1 VSS npn13g2 nx=1
X11 C1 B1 E1 VSS npn13g2 nx=1
X12 C1 B1 E1 VSS npn13g2 nx=1
X13 C1 B1 E1 VSS npn13g2 nx=1
X14 C1 B1 E1 VSS npn13g2 nx=1
X15 C1 B1 E1 VSS npn13g2 nx=1
X16 C1 B1 E1 VSS npn13g2 nx=1
X17 C1 B1 E1 VSS npn13g2 nx=1
X18 C2 b2 VSS VSS npn13g2 nx=1
X19 C2 b2 VSS VSS npn13g2 nx=1
X20 C2 b2 VSS VSS npn13g2 nx=1
X21 C3 b3 VSS VSS npn13g2 nx=1
X22 C3 b3 VSS VSS npn13g2 nx=1
X23 C3 b3 VSS VSS npn13g2 nx=1
X24 vb1 xbias_br1 VSS VSS npn13g2 nx=1
X25 vb1 xbias_br1 VSS VSS npn13g2 nx=1
Xbias_XQR2 vb2 xbias_br2 VSS VSS npn13g2 nx=1
Xbias_XQR3 vb3 xbias_br3 VSS VSS npn13g2 nx=1
X26 xptat_vbq xptat_vbq VSS VSS npn13g2 nx=1
X27 VSS VSS VSS VSS npn13g2 nx=1
X40 VDD pbias xbias_d1a VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u
X41 xbias_d1a pbias VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u
+ w=4u l=2u
X42 xbias_d1b pbias VDD VDD sg13_lv_pmos w=4u l=1u
X43 xbias_d2a pbias VDD VDD sg13_lv_pmos w=4u l=1u
X44 xbias_d2b pbias VDD VDD sg13_lv_pmos w=4u l=1u
X45 pbias pbias VDD VDD sg13_lv_pmos w=4u l=1u
X46 xptat_vbq pbias VDD VDD sg13_lv_pmos w=4u l=1u
X47 xptat_sense pbias VDD VDD sg13_lv_pmos w=4u l=1u
X48 vb1 VSS xbias_d1a VDD sg13_lv_pmos w=4u l=0.13u
X49 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u
X50 pbias xptat_kick VSS VSS sg13_lv_nmos w=0.5u l=1u
X51 VDD pbias xbias_d3a VDD sg13_lv_pmos w=4u l=2u
X52 xbias_d3b pbias VDD VDD sg13_lv_pmos w=4u l=1u
X80 xbias_br1 vb1 VSS rppd l=30u w=1u b=0
X81 VC1 VSS cap_cmim l=36u w=36u
C0 C1 VSS 1.2f
Rfloat0 net_130_4_5 0 1e15
.ends lvb_core
