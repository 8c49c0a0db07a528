* LugVband 60 GHz tone levels from the operating point

.include ../spice/lvb_coil.spice
.include ../spice/lvb_xfmr.spice
.include ../spice/lvb_straps.spice
.include ../spice/lvb_ground.spice
.include ../spice/lvb_lna.spice
.include ../spice/lvb_reference.spice
.param gscale=1
.param ground=0
.param hg=1
.param pin_dbm=-45
.param powerup=1

* supply, ramped from zero for the current check and held for the tones
Vdd vdd_src 0 dc {vdd} pwl(0 {vdd * (1 - powerup)} 10n {vdd})
Lsup vdd_src vdd_l 0.5n
Rsup vdd_l VDD 0.2

* mode pin follows the supply
Ehg hg_src 0 vdd_src 0 {hg}
Rhg hg_src HG 1k

* tone of pin_dbm available power into 50 ohm, from a zero crossing at t = 0
* The tone is off during the power-up, whose steps would otherwise follow it.
Vsrc src GIN dc 0 sin(0 {(1 - powerup) * sqrt(0.4 * pwr(10, pin_dbm / 10))} 60e9 0)
Rsrc src IN 50
Cpad IN GIN 25f
Rload OUT GOUT 50

* the LNA with the core at the top level
xcore VDD VSS HG RFIN RFOUT INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 GIN G1 G2 G3 GOUT GT2 GT3 lvb_core
xcoils RFIN INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 RFOUT IN OUT GIN lvb_coils gscale={gscale}
xground GIN G1 G2 G3 GOUT GT2 GT3 VSS lvb_ground scale={gscale}

* reference of the run
xreference GIN GOUT VSS lvb_reference ground={ground}

.control
save v(OUT) v(GOUT) i(Vdd)

* supply current after a power-up from zero, as in the startup bench
tran 2n 6u uic
meas tran idd_powerup avg i(Vdd) from=5u to=6u
let powerup_idd = -1000 * idd_powerup
set powerup_value = "$&powerup_idd"

* operating point at the full supply
* A failed operating point turns silently into a transient one, which can
* leave the PTAT loop off, so its current is printed beside the power-up's.
alterparam powerup=0
reset
op
let op_idd = -1000 * i(Vdd)
set op_value = "$&op_idd"

* tone levels from the operating point
* The gain settles within 0.03 dB by 1 ns at 1 dB of compression, and a
* 0.2 ps step reads the small-signal gain within 0.07 dB of S21.
* KLU is chosen after each reset, which drops the option. At ss_hot the
* transient's operating point hits a singular pivot during gmin stepping,
* and the pivot order that Sparse picks then fills the LU factors so densely
* that the levels run past the time-out. KLU gives the same waveform.
foreach level -45 -30 -27 -24 -21 -18
  alterparam pin_dbm = $level
  reset
  option klu
  tran 0.2p 1.5n 0.9n 0.2p
  wrdata tone{$level}.txt v(OUT,GOUT)
end

let powerup_idd_ma = $powerup_value
let op_idd_ma = $op_value
print powerup_idd_ma op_idd_ma
.endc
.end
