* LugVband LNA core

* VSS alone taps the substrate and returns the bias. GIN is the input loop's
* ground (RFIN's landing, Le's tap and stage 1's bypass), G1 to G3 the
* stages' own grounds, GT2 and GT3 the plates of the bypasses of stages 2
* and 3, and GOUT the output port's landing. The ground network joins them
* all outside the core.
.subckt lvb_core VDD VSS HG RFIN RFOUT INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3
+ GIN G1 G2 G3 GOUT GT2 GT3

* RF stages
xin RFIN INAC B1 E1 C1 VB1 VSS lvb_input_stage
xg2 C1 B2 C2 VB2 VSS G2 lvb_gain_stage
xg3 C2 B3 C3 VB3 VSS G3 lvb_gain_stage

* bias
xptat VDD VSS PBIAS lvb_ptat
xbias VDD VSS PBIAS HG VB1 VB2 VB3 lvb_bias_dist

* output DC block, about 26 fF, series arm of the output match
XCout C3 RFOUT cap_cmim w=3.95e-6 l=3.95e-6 m=1

* RFOUT pull-down, 1 kohm
* It gives the blocked output a DC path and real loss below the band, where
* both ports are otherwise lossless and mu sits at exactly 1.
XRpd RFOUT G3 VSS rppd w=1e-6 l=3.62e-6 m=1 b=0

* collector tank capacitors
* Fixed MIMs across the coils outweigh the next base's capacitance, so the
* tanks and the input match move little between the modes. With each
* collector's coupling to its tank pin under the bypass plates (6.3, 3.8 and
* 3.8 fF), Ct1 of 53 fF puts stage 1's peak near 60 GHz and Ct2 and Ct3 (10
* and 13 fF) set stage 2's and 3's so that the gain peaks in 57 to 64 GHz
* at every corner in both modes.
XCt1 C1 VC1 cap_cmim w=5.9e-6 l=5.9e-6 m=1
XCt2 C2 VC2 cap_cmim w=2.5e-6 l=2.5e-6 m=1
XCt3 C3 VC3 cap_cmim w=2.9e-6 l=2.9e-6 m=1

* tank loss
* Q1 sees its collector tank through Cmu, and below the band an inductive
* tank gives the input a negative resistance in low power. About 240 ohm
* across Lc1 keeps mu above 1 at ff_cold and holds S11 at ff_cold over
* mismatch under -8 dB. Rs2 (1.6 kohm) and Rs3 (1.3 kohm) trade gain for mu
* and S22, and leave low-power S21 at ss_hot over mismatch above 6 dB.
XRs1 C1 VC1 VSS rppd w=1.65e-6 l=1.28e-6 m=1 b=0
XRs2 C2 VC2 VSS rppd w=0.56e-6 l=3.23e-6 m=1 b=0
XRs3 C3 VC3 VSS rppd w=0.74e-6 l=3.52e-6 m=1 b=0

* tank bypasses, each from the tank's pin to its own stage's return
* Cb1 lands on GIN beside Le's return, over Q1's two halves, so the tank
* returns to the emitter without the ground network. About 1 pF holds mu
* above 1 with VSS on a supply pad and every ground link doubled, where it
* falls below 1 at ff_cold without it.
* Cb2 and Cb3 fill their rows.
XCb1A GIN VC1 cap_cmim w=18.3e-6 l=18.6e-6 m=1
XCb1B GIN VC1 cap_cmim w=18.3e-6 l=18.6e-6 m=1
XCb2 GT2 VC2 cap_cmim w=19.2e-6 l=18.6e-6 m=1
XCb3 GT3 VC3 cap_cmim w=20.4e-6 l=18.6e-6 m=1

* supply filters
* Each lands on its own filter strap (VF1 to VF3), which meets the tank's at
* the coil's cold end outside the core.
* Rf1 is wider than the others, so that its contact bars carry Q1's current.
XRf1 VDD VF1 VSS rsil w=7e-6 l=2.8e-6 m=1 b=0
XCd1 VF1 G1 cap_cmim w=36e-6 l=36e-6 m=1
XRf2 VDD VF2 VSS rsil w=5e-6 l=2e-6 m=1 b=0
XCd2 VF2 G2 cap_cmim w=36e-6 l=36e-6 m=1
XRf3 VDD VF3 VSS rsil w=5e-6 l=2e-6 m=1 b=0
XCd3 VF3 G3 cap_cmim w=36e-6 l=36e-6 m=1

.ends lvb_core
