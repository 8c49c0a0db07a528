* LugVband LNA with coils

* coils outside the drawn core
.subckt lvb_coils INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VSS lb=143p le=8.24p lc1=91.6p lc2=108p lc3=106p

* base-emitter transformer
* Dots at INAC and E1, so Lb, Le and 2M add in the input loop.
xlbe INAC B1 E1 VSS lvb_xfmr lp={lb} ls={le} k=0.7

* collector coils
xlc1 VC1 C1 lvb_coil l={lc1}
xlc2 VC2 C2 lvb_coil l={lc2}
xlc3 VC3 C3 lvb_coil l={lc3}

.ends lvb_coils

* the IP as delivered
.subckt lvb_lna RFIN RFOUT HG VDD VSS
xcore VDD VSS HG RFIN RFOUT INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 lvb_core
xcoils INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VSS lvb_coils
.ends lvb_lna
