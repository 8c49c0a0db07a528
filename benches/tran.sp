* LugVband power-up and 60 GHz tone

.include ../spice/lvb_coil.spice
.include ../spice/lvb_xfmr.spice
.include ../spice/lvb_straps.spice
.include ../spice/lvb_ground.spice
.include ../spice/lvb_lna.spice
.include ../spice/lvb_reference.spice
.param gscale=1
.param ground=0
.param hg=1
.param tone_start=4u
.param fine_start={tone_start - 10p}

* supply ramp from zero
Vdd vdd_src 0 pwl(0 0 10n {vdd})
Lsup vdd_src vdd_l 0.5n
Rsup vdd_l VDD 0.2

* mode pin follows the supply
Ehg hg_src 0 vdd_src 0 {hg}
Rhg hg_src HG 1k

* -50 dBm available, tone starts at a zero crossing after the bias has settled
* At -40 dBm the fast cold corner, where the gain is highest, compressed by
* 0.4 dB, so the tone is 10 dB lower to read the small-signal gain.
* 2.0 mV peak open-circuit into 50 ohm
Vsrc src GIN dc 0 sin(0 2.0m 60e9 {tone_start})
Rsrc src IN 50
Cpad IN GIN 25f
Rload OUT GOUT 50

* the LNA with the core at the top level
* The extracted core is flat, and its inner nets are probed only from here.
xcore VDD VSS HG RFIN RFOUT INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 GIN G1 G2 G3 GOUT GT2 GT3 lvb_core
xcoils RFIN INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 RFOUT IN OUT GIN lvb_coils gscale={gscale}
xground GIN G1 G2 G3 GOUT GT2 GT3 VSS lvb_ground scale={gscale}

* reference of the run
xreference GIN GOUT VSS lvb_reference ground={ground}

* step pacer for the tone
* ngspice keeps one maximum step for a whole run, and gear damps the tone at
* the steps that the settling needs, so the truncation error of Cpace holds the
* step near 0.1 ps from fine_start on. Vmark's breakpoints shorten the first
* step there, because sine sources set none and a long step would miss Vpace.
Vmark mark 0 pwl(0 0 {fine_start} 0 {fine_start + 1p} 1)
Vpace pace 0 sin(0 1 300e9 {fine_start})
Cpace pace 0 1p

.control
save v(OUT) v(GOUT)

* coarse steps while the bias settles, paced ones from the tone on
tran 20n 4.0015u 3.9999u 2n uic
wrdata tone.txt v(OUT,GOUT)
.endc
.end
