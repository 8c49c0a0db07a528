* LugVband LNA core

.subckt lvb_core VDD VSS HG RFIN RFOUT INAC B1 E1 C1 C2 C3 VC1 VC2 VC3

* RF stages
xin RFIN INAC B1 E1 C1 VB1 VSS lvb_input_stage
xg2 C1 B2 C2 VB23 VSS lvb_gain_stage
xg3 C2 B3 C3 VB23 VSS lvb_gain_stage

* bias
xptat VDD VSS PBIAS lvb_ptat
xbias VDD VSS PBIAS HG VB1 VB23 lvb_bias_dist

* output DC block
XCout C3 RFOUT cap_cmim w=7e-6 l=7e-6 m=1

* Q1 tank capacitor
* A fixed MIM across Lc1 dominates Q2's input capacitance, so Q1's tank
* and the input match do not move with the mode.
XCt1 C1 VC1 cap_cmim w=6e-6 l=6e-6 m=1

* supply filters
XRf1 VDD VC1 VSS rsil w=5e-6 l=2e-6 m=1 b=0
XCd1 VC1 VSS cap_cmim w=36e-6 l=36e-6 m=1
XRf2 VDD VC2 VSS rsil w=5e-6 l=2e-6 m=1 b=0
XCd2 VC2 VSS cap_cmim w=36e-6 l=36e-6 m=1
XRf3 VDD VC3 VSS rsil w=5e-6 l=2e-6 m=1 b=0
XCd3 VC3 VSS cap_cmim w=36e-6 l=36e-6 m=1

* wire loads
XCw1 INAC VSS cparasitic C=3f
XCw2 B1 VSS cparasitic C=3f
XCw3 C1 VSS cparasitic C=4f
XCw4 C2 VSS cparasitic C=4f
XCw5 C3 VSS cparasitic C=4f
XCw6 RFOUT VSS cparasitic C=3f

.ends lvb_core
