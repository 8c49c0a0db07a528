* LugVband DC path currents

.include ../spice/lvb_coil.spice
.include ../spice/lvb_xfmr.spice
.include ../spice/lvb_straps.spice
.include ../spice/lvb_ground.spice
.include ../spice/lvb_lna.spice
.include ../spice/lvb_reference.spice
.param gscale=1
.param ground=0
.param hg=1

* supply ramp from zero
Vdd vdd_src 0 pwl(0 0 10n {vdd})
Lsup vdd_src vdd_l 0.5n
Rsup vdd_l VDD 0.2

* mode pin follows the supply
Ehg hg_src 0 vdd_src 0 {hg}
Rhg hg_src HG 1k

* terminated ports
Rsrc IN GIN 50
Cpad IN GIN 25f
Rload OUT GOUT 50

xcore VDD VSS HG RFIN RFOUT INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 GIN G1 G2 G3 GOUT GT2 GT3 lvb_core
xcoils RFIN INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 RFOUT IN OUT GIN lvb_coils gscale={gscale}
xground GIN G1 G2 G3 GOUT GT2 GT3 VSS lvb_ground scale={gscale}

* reference of the run
xreference GIN GOUT VSS lvb_reference ground={ground}

.control
save i(Vdd) @r.xcoils.xlc1.r1[i] @r.xcoils.xlc2.r1[i] @r.xcoils.xlc3.r1[i]
+ @r.xcoils.xlbe.r2[i] @rhg[i]

* settle, then take every branch at the end
tran 2n 6u uic
let last = length(time) - 1
let idd_ma = -1000 * i(Vdd)[last]
let ic1_ma = 1000 * abs(@r.xcoils.xlc1.r1[i][last])
let ic2_ma = 1000 * abs(@r.xcoils.xlc2.r1[i][last])
let ic3_ma = 1000 * abs(@r.xcoils.xlc3.r1[i][last])
let ie1_ma = 1000 * abs(@r.xcoils.xlbe.r2[i][last])
let ihg_ua = 1e6 * @rhg[i][last]
print idd_ma ic1_ma ic2_ma ic3_ma ie1_ma ihg_ua

* write every device's currents at the end
* The extracted core renumbers parallel units and MOS fingers, so the post
* script finds each device by its nets rather than by a probe name.
show q : ic ib > bjt.txt
show n : ids > mos.txt
.endc
.end
