* LugVband S-parameters 1 to 120 GHz

.include ../spice/lvb_coil.spice
.include ../spice/lvb_xfmr.spice
.include ../spice/lvb_straps.spice
.include ../spice/lvb_ground.spice
.include ../spice/lvb_lna.spice
.include ../spice/lvb_reference.spice
.param gscale=1
.param ground=0
.param hg=1

* supply and mode pin
Vdd vdd_src 0 dc {vdd}
Lsup vdd_src vdd_l 0.5n
Rsup vdd_l VDD 0.2
Vhg hg_src 0 dc {hg*vdd}
Rhg hg_src HG 1k

* ports and pad
V1 IN GIN dc 0 ac 1 portnum=1 z0=50
Cpad IN GIN 25f
V2 OUT GOUT dc 0 ac 0 portnum=2 z0=50

* the LNA with the core at the top level
* The extracted core is flat, and its inner nets are probed only from here.
xcore VDD VSS HG RFIN RFOUT INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 GIN G1 G2 G3 GOUT GT2 GT3 lvb_core
xcoils RFIN INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 RFOUT IN OUT GIN lvb_coils gscale={gscale}
xground GIN G1 G2 G3 GOUT GT2 GT3 VSS lvb_ground scale={gscale}

* reference of the run
xreference GIN GOUT VSS lvb_reference ground={ground}

.sp lin 239 1e9 120e9

.control
run
let Rbase = 50
wrs2p sp.s2p
.endc
.end
