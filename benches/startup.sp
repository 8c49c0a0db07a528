* LugVband bias start-up and supply current

.include ../spice/lvb_coil.spice
.include ../spice/lvb_xfmr.spice
.include ../spice/lvb_straps.spice
.include ../spice/lvb_ground.spice
.include ../spice/lvb_lna.spice
.include ../spice/lvb_reference.spice
.param gscale=1
.param ground=0
.param hg=1
.param tramp=10n

* supply ramp from zero
Vdd vdd_src 0 pwl(0 0 {tramp} {vdd})
Lsup vdd_src vdd_l 0.5n
Rsup vdd_l VDD 0.2

* mode pin follows the supply
Ehg hg_src 0 vdd_src 0 {hg}
Rhg hg_src HG 1k

* terminated ports
Rsrc IN GIN 50
Cpad IN GIN 25f
Rload OUT GOUT 50

* the LNA with the core at the top level
* The extracted core is flat, and its inner nets are probed only from here.
xcore VDD VSS HG RFIN RFOUT INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 GIN G1 G2 G3 GOUT GT2 GT3 lvb_core
xcoils RFIN INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 RFOUT IN OUT GIN lvb_coils gscale={gscale}
xground GIN G1 G2 G3 GOUT GT2 GT3 VSS lvb_ground scale={gscale}

* reference of the run
xreference GIN GOUT VSS lvb_reference ground={ground}

* PTAT voltage over VT ln 8
Bratio ratio 0 v = v(xcore.xptat.ep) / (8.617333e-5 * (temper + 273.15) * ln(8))

.control
save v(ratio) v(VDD) i(Vdd)
set wr_singlescale
set wr_vecnames

* fast ramp, then supply current after settling
tran 2n 6u uic
wrdata startup_fast.txt v(VDD) v(ratio) i(Vdd)
let tref = vecmin(time + 1 * (v(VDD) lt 0.95 * v(VDD)[length(time) - 1]))
let outside = abs(v(ratio) - 1) gt 0.1
let settle_fast = vecmax(outside * time) - tref
let ratio_fast = v(ratio)[length(time) - 1]
meas tran idd_avg avg i(Vdd) from=5u to=6u
let idd_fast = -1000 * idd_avg
set fast_ratio = "$&ratio_fast"
set fast_settle = "$&settle_fast"
set idd_value = "$&idd_fast"

* slow ramp
alterparam tramp=100u
reset
tran 20n 106u uic
wrdata startup_slow.txt v(VDD) v(ratio) i(Vdd)
let tref = vecmin(time + 1 * (v(VDD) lt 0.95 * v(VDD)[length(time) - 1]))
let outside = abs(v(ratio) - 1) gt 0.1
let slow_settle = vecmax(outside * time) - tref
let slow_ratio = v(ratio)[length(time) - 1]
let fast_ratio = $fast_ratio
let fast_settle = $fast_settle
let idd_ma = $idd_value

* report the worse ramp
let ptat_ratio = fast_ratio
if abs(slow_ratio - 1) gt abs(fast_ratio - 1)
  let ptat_ratio = slow_ratio
end
let settle_us = 1e6 * fast_settle
if slow_settle gt fast_settle
  let settle_us = 1e6 * slow_settle
end
if settle_us lt 0
  let settle_us = 0
end
print ptat_ratio idd_ma settle_us
.endc
.end
