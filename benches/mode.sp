* LugVband mode change at run time and open mode pin

.include ../spice/lvb_coil.spice
.include ../spice/lvb_xfmr.spice
.include ../spice/lvb_straps.spice
.include ../spice/lvb_ground.spice
.include ../spice/lvb_lna.spice
.include ../spice/lvb_reference.spice
.param gscale=1
.param ground=0
.param rmode=1k

* supply ramp from zero
Vdd vdd_src 0 pwl(0 0 10n {vdd})
Lsup vdd_src vdd_l 0.5n
Rsup vdd_l VDD 0.2

* HG low, high at 3 us, low again at 6 us, 100 ps edges
Vhg hg_src 0 pwl(0 0 3u 0 3.0001u {vdd} 6u {vdd} 6.0001u 0)
Rhg hg_src HG {rmode}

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
save v(HG) v(ratio) i(Vdd) @r.xcoils.xlc1.r1[i] @r.xcoils.xlc3.r1[i]
set wr_singlescale
set wr_vecnames

* toggle HG while running
* The source's breakpoints restart the step small at each edge, so a kick of
* Q1's current of a few ns is resolved without a small step everywhere.
tran 5n 9u uic
let q1 = abs(@r.xcoils.xlc1.r1[i])
let q3 = abs(@r.xcoils.xlc3.r1[i])
wrdata mode.txt v(HG) v(ratio) q1 q3
let after = time gt 2u
let ptat_low = vecmin(v(ratio) + 10 * (1 - after))
let ptat_high = vecmax(v(ratio) * after)

* time to settle within 5 % after each edge
meas tran q1_high find q1 at=5.95u
meas tran q3_high find q3 at=5.95u
meas tran q1_low find q1 at=8.95u
meas tran q3_low find q3 at=8.95u
let rise_window = (time gt 3u) * (time lt 6u)
let fall_window = (time gt 6u) * (time lt 9u)
let q1_rise = vecmax(rise_window * time * (abs(q1 - q1_high) gt 0.05 * q1_high)) - 3u
let q3_rise = vecmax(rise_window * time * (abs(q3 - q3_high) gt 0.05 * q3_high)) - 3u
let q1_fall = vecmax(fall_window * time * (abs(q1 - q1_low) gt 0.05 * q1_low)) - 6u
let q3_fall = vecmax(fall_window * time * (abs(q3 - q3_low) gt 0.05 * q3_low)) - 6u
* Q1's lowest and highest current over both edges against its settled values
let edges = time gt 2.5u
let kick_low = vecmin(q1 + 1 * (1 - edges)) / q1_low
let kick_high = vecmax(q1 * edges) / q1_high
set kick_low_value = "$&kick_low"
set kick_high_value = "$&kick_high"

let recover = q1_rise
if q3_rise gt recover
  let recover = q3_rise
end
if q1_fall gt recover
  let recover = q1_fall
end
if q3_fall gt recover
  let recover = q3_fall
end
set recover_value = "$&recover"
set ptat_low_value = "$&ptat_low"
set ptat_high_value = "$&ptat_high"

* leave HG open
alterparam rmode=1e12
reset
tran 5n 4u uic
let after = time gt 2u
let open_low = vecmin(v(ratio) + 10 * (1 - after))
let open_high = vecmax(v(ratio) * after)
meas tran open_idd avg i(Vdd) from=3u to=4u
let open_idd_ma = -1000 * open_idd

* report
let recover_us = 1e6 * $recover_value
if recover_us lt 0
  let recover_us = 0
end
let ptat_ratio_min = $ptat_low_value
if open_low lt ptat_ratio_min
  let ptat_ratio_min = open_low
end
let ptat_ratio_max = $ptat_high_value
if open_high gt ptat_ratio_max
  let ptat_ratio_max = open_high
end
let kick_low = $kick_low_value
let kick_high = $kick_high_value
print recover_us ptat_ratio_min ptat_ratio_max open_idd_ma kick_low kick_high
.endc
.end
