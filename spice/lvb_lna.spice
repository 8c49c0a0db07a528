* LugVband LNA with coils

* coils and straps outside the drawn core
* The straps join the core's pins to the coils, the input pad IN to RFIN and
* RFOUT to the output pad OUT, so IN and OUT are the amplifier's ports as a
* user sees them. Le's cold end lands on GIN.

* coil values, centred with the straps in series
* Lb 118 pH and Le 8.5 pH with k of 0.7 give the 50 ohm input over the band
* at every corner. Lc1 64 pH, Lc2 100 pH and Lc3 98 pH resonate with Ct1 to
* Ct3, the collector couplings and the next base near 60 GHz.
.subckt lvb_coils RFIN INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 RFOUT IN OUT GIN
+ lb=118p le=8.5p lc1=64p lc2=100p lc3=98p gscale=1
xstraps RFIN INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 RFOUT
+ IN inac_coil b1_coil e1_coil c1_coil c2_coil c3_coil vc1_coil vc2_coil vc3_coil OUT lvb_straps scale={gscale}

* base-emitter transformer
* Dots at INAC and E1, so Lb, Le and 2M add in the input loop.
xlbe inac_coil b1_coil e1_coil GIN lvb_xfmr lp={lb} ls={le} k=0.7

* collector coils
xlc1 vc1_coil c1_coil lvb_coil l={lc1}
xlc2 vc2_coil c2_coil lvb_coil l={lc2}
xlc3 vc3_coil c3_coil lvb_coil l={lc3}

.ends lvb_coils

* the IP as delivered
* RFIN and RFOUT are its pads, behind the straps from the core's pins. The
* input pad's ground lands on GIN and the output pad's on GOUT, and VSS is
* the supply's ground.
.subckt lvb_lna RFIN GIN RFOUT GOUT HG VDD VSS gscale=1
xcore VDD VSS HG core_in core_out INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 GIN G1 G2 G3 GOUT GT2 GT3 lvb_core
xcoils core_in INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 core_out RFIN RFOUT GIN lvb_coils gscale={gscale}
xground GIN G1 G2 G3 GOUT GT2 GT3 VSS lvb_ground scale={gscale}
.ends lvb_lna
