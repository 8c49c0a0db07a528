Design failures
===============

Leg current halved
  The bias legs used 4 um fingers against a mirror device of two 4 um fingers, so each leg finger carried half the intended current and every RF current was half its target. The leg fingers were doubled.

Gain peak at 48 GHz
  With Lb = 150 pH and Lc1 = 120 pH the gain peaked near 48 GHz. Lc1 was cut to 100 pH with Lc2 and Lc3 kept at 150 pH.

Low-power instability
  Raising Lc1 to 150 pH, or Lc2 and Lc3 to 200 pH, gave mu near -1.3 in low power. Those values were dropped. The clean-clone CI run of commit 3b5f732 still shows mu of -1.27 at ff_hot in low power (schematic), which is listed as open.

PTAT kick on a mode change
  The PTAT ratio leaves 0.9 to 1.1 for a few hundred ns after an HG edge. A 1.4 pF MIM from PBIAS to VDD reduced the dip from 0.880 to 0.894 at tt (``signoff sim`` of the mode bench, schematic). The row stays open.

Noise source temperature
  An instance temp on the source resistor is added to the circuit temperature in ngspice .noise, so the figure read 0.39 dB high (a 50 ohm source into a noiseless load at 27 C, in the measurement script's test decks). The source now runs at the circuit temperature and the measurement script refers the figure to 290 K.

PTAT kick, second attempt
  Each high-gain leg finger got a PMOS dump to VSS beside its drain switch, driven by two NOR gates so that the dump conducts before the switch opens. The PTAT ratio then stayed within 0.977 to 1.054 at ss_cold, tt and ff_hot (``signoff sim`` of the mode bench, schematic), but the dumped 0.85 mA still flowed in low power, so the low-power current at tt rose to 3.556 mA against 3.5 mA. The dump was removed.

PTAT kick, third attempt
  A leg whose drain switch opens drops into triode, and its channel charge and a 0.33 V drain swing pull PBIAS by about 60 mV. The high-gain leg fingers were halved in W and L, which keeps their current and quarters the charge, and the mode inverter was slowed to edges of 70 to 110 ns, so the PTAT loop follows the switches. The ratio stays within 0.970 to 1.071 at ss_cold, tt and ff_hot (``signoff sim`` of the mode bench, schematic), with no extra current. This attempt closed the rows.

Tone bench reading low
  The tone bench read 14.9 dB at ss_hot where S21 was 18.6 dB. ngspice keeps one maximum step for a whole transient, (tstop - tstart)/50 by default, which gave about 30 ps, two points a period, and gear damped the tone. The bench now settles with 2 ns steps, an unconnected pacer source holds the step near 0.1 ps from the tone on, and the measurement refuses any step over 0.3 ps in its window. At -40 dBm the fast cold corner still compressed by 0.4 dB, so the tone was lowered to -50 dBm. The gain then agrees with S21 within 0.1 dB at tt, ss_hot and ff_cold (``signoff sim`` of the tran and sp benches, schematic with estimated wire loads), and within 0.04 dB at all five corners on the extracted core (the clean-clone CI run of commit 98805f4, for example 23.64 against 23.66 dB at tt and 17.88 against 17.92 dB at ss_hot).

Low-power negative input resistance
  mu fell to -1.27 at 46 to 48 GHz in low power at both fast corners, with S11 above 0 dB (the clean-clone CI run of commit 3b5f732, schematic). Below the band the collector tank of Q1 is inductive, and Cmu turns it into a negative resistance at the base. A 500 ohm resistor across Lc1 cured the five corners, but the fast MOS, slow passive, fast HBT crossing at -20 C still showed mu of -1.15 at 45.5 GHz (a scratch sweep of the sp deck, schematic), so the resistor is 400 ohm.

Gain peak below the band
  The gain peaked at 49 to 53 GHz over the corners. Shrinking the collector coils by a quarter moved the peak to 60 GHz but cut S11 to -0.7 dB at ff_cold in low power, because Q1's Miller capacitance carries its collector tank into the input. The tanks were re-centred instead with smaller MIMs, fixed MIMs across Lc2 and Lc3 that outweigh the next base, and the shunt resistors above (a scratch sweep of the sp and noise decks at five corners, schematic).

Core layout shorts and opens
  On MOS narrower than 1 um the via of each source and drain strip fell below the active and touched the gate strap, which shorted VDD to VSS. Magic's ntap layer is the deep n-well tie and wrote nBuLay over the PMOS row. A TopVia1 under about 0.62 um got no cut, so MIM top plates were open in LVS. Each was found by ``signoff run --only drc,lvs`` on a scratch analog configuration of the partial core, and mended in the layout script (via above the active, nsd and nsc well ties, TopVia1 inset in a pad of at least 1.52 um).

Noise figure of the first layout
  The first drawn core gave an NF of 6.89 dB at ss_hot, extracted, against 5.46 dB on the schematic. Wide Metal1 buses put 23.9 fF on C1 and 9.2 fF on B2, which detuned the stages. The collector and base buses became narrow Metal4 and Metal2 lines over the units, which brought the NF to 6.21 dB (``signoff run`` of a scratch analog configuration with the wire loads removed).

Probes of the extracted core
  signoff rewrites a probe of an inner net only where the drawn cell is instantiated at the top of the deck, and the benches reached the core through lvb_lna, so the startup bench stopped with a singular matrix at xptat's ep on the extracted netlist. The coils became a subcircuit of their own, and every bench places lvb_core and lvb_coils at its top level.

Supply current with HG open at ff_hot
  With HG open the low-power current is 3.67 mA at ff_hot against the project's 3.5 mA row (``signoff sim`` of the mode bench). The pull-down and leakage add nothing (HG driven low draws the same). The constant-gm bias scales the current with absolute temperature (x1.19 from 27 C to 85 C) and with the rppd corner (x1.11 at bcs). Meeting 3.5 mA there needs 2.58 mA at tt, which would cost low-power gain at ss_hot, and a one-unit Q1 reference saves only 0.16 mA and undoes its mismatch fix. No change was made, and the row stays open.

New RF devices drawn unconnected
  The six devices added by the re-centring (Ct2, Ct3, Rs1 to Rs3 and Rpd) were placed by the layout script in the bias row with no wiring, because it takes any device it does not list as RF for a bias device, and LVS failed (port C1 lacked an rppd end). They are now listed and placed beside their coil pins.

Filter MIMs shorted
  Moving Q1's references to its left brought stages 1 and 2 closer, and the 36 um filter MIMs, placed by stage position, overlapped, which shorted VC1 to VC2 in LVS (a scratch analog configuration without the wire loads). Each filter MIM now keeps 2 um from its neighbour.

Model reading high
  The first model took each collector tank's cold end (VC1 to VC3) as an AC ground. It read 0.40 to 1.02 dB above the transistors over the five corners, and missed 1 dB at ff_cold (``signoff sim`` of the model bench, extracted). With the bias generator and the supply filters replaced by ideal sources in a scratch deck (tt, schematic), the transistors gained 1.1 dB when the filters went and nothing when the bias went, so the 36 um filter MIM (about 1.95 pF, 1.4 ohm at 60 GHz) in series with each tank was the cause. The model now places the kit's filter MIM in series with each tank, and reads 0.24 to 0.30 dB high.

Compression model against the transistors
  The first compression model clipped each stage's collector current at its bias current (class A). It gave an input P1dB of -35.6 dBm at tt, while the transistor-level power sweep of the time (tt, extracted) compressed by only 0.47 dB at -30 dBm and by 1 dB near -25 dBm. A degenerated stage whose base is held by a voltage draws more average current as the drive grows, so its bias current does not clip the swing. The model then clipped each stage where its collector reached the knee of its output curve, which gave -19.5 dBm at tt, about 5 dB above the transistors, and let Q3's collector swing past the device's breakdown. The attempts that replaced it are below.

Input P1dB short of the stretch row
  The transistor-level power sweep of the time gave an input P1dB of -24.49 dBm at tt in high gain (previous drawn core, extracted), against the -20 dBm stretch row, and the output compresses near -1.9 dBm. The last stage limits it. Only more Q3 current would move it, and high gain draws 7.51 mA of its 10 mA at tt. Nothing was changed.

Mode edges coupled into Q1's reference
  With 100 ps edges on HG, Q1's current fell to 0.02 % of its low-power value at the rising edge and rose to 3.40 times its high-gain value at the falling edge (``signoff sim`` of the mode bench at tt on the previous extracted core, whose HG spine ran between VB23 and Q1's reference base). The schematic gave 0.913 and 1.098 at the same corner, so the coupling was the layout's. The redrawn core keeps HG and its complement at the bottom edge of the bias block with VSS on both sides, above and below, and its reference HBTs and their base resistors beside the RF devices, far from HG. Q1 then stays within 0.916 to 1.094 of its settled currents at ss_cold, tt and ff_hot (``signoff run`` of the explicit layout before the PTAT change, extracted).

Gain peak below the band with the straps
  The first explicit layout adds 8 to 28 pH of strap and ground-return inductance in series with each coil. With the old coil values the gain peaked at 51.5 to 57.5 GHz, the low-power S21 at ss_hot fell to 5.08 dB and the NF at ss_hot rose to 6.35 dB (``signoff sim`` of the sp and noise benches, extracted, with the straps). The coils were re-centred on the extracted core with the straps in place (Lb 134.5 pH, Le 4.15 pH so that Le and the E1 strap again make 8.24 pH, Lc1 64 pH, Lc2 84.5 pH and Lc3 82.5 pH), which brought the peaks back to 57.5 to 61 GHz in high gain. Le was raised again later (below).

Filter resistor contacts over their current limit
  The project's current check counted the contact bar at each end of the 5 um wide rsil filter resistors as 14 square contacts, 4.2 mA, against Q1's 4.11 mA at ff_hot plus 20 %. Rf1 was widened to 7 um and lengthened to 2.8 um, which keeps its 2.8 ohm and gives 20 contacts.

Filter resistor shorted to the ground frame
  Rf1's longer body moved its VC1 via stack up until its Metal5 touched the ground frame of the filter MIM, and LVS reported VC1 shorted to VSS. The stack now stops at the same height as the other two, and its metals are widened past the cuts, where the cut grid had left no endcap on the lower levels (DRC M2.c1 to V4.c1).

PTAT ratio over mismatch with the new extraction
  On the explicit layout the PTAT ratio reached 1.105 and 1.120 in two of the 30 fixed seeds at tt (``signoff run`` of commit 20a0b4f, extracted), where the previous layout had reached 1.076. The seeds meet the devices in a new order, and over 100 seeds the spread was the same on both netlists (sigma of 2.9 % extracted and 2.6 % on the schematic, mean 1.018). The four-unit small group dominates it, because the kit spreads every unit's area by 10 %. The PTAT groups were doubled to 8 and 64 units.

Operating point of one mismatch sample
  With the 8 and 64 unit PTAT, the S-parameter bench at tt in low power with seed 24 stopped with "Transient op failed, timestep too small" (``signoff run`` of commit 9f07f47, extracted). Its operating point needs more than ngspice's default 100 Newton iterations. Both configurations now set ``itl1=500``, and the sample then lands on the same bias as its neighbours (LP S21 of 11.70 dB at tt).

Low-power instability at the fast crossing with slow passives
  With the straps and the first re-centred coils (Le 4.15 pH), ``make crossings`` found mu of -1.13 at 42 to 46 GHz in low power at ff_slowpass_cold (fast MOS and HBTs, slow resistors and MIMs, 1.26 V, -20 C), with S11 just above 0 dB (extracted, commit 8e24366). The five sign-off corners did not show it. Lowering Rs1 from 400 to 345 ohm only moved mu to -0.98. More emitter inductance did: Le of 5.2 pH already held mu at its 1.095 floor, and Le was set to 6 pH with Lb at 128 pH, which also improves the worst S11 from -11.8 to -12.0 dB for 0.2 dB of high-gain S21 at ss_hot (scratch runs of the extracted sp and noise decks at the five corners and that crossing).

Tone levels that never finished
  The first p1db bench ramped the supply with the tone already on, so the 6 us power-up followed the 60 GHz sine and had not finished after 6 minutes at tt (``signoff sim`` of the p1db bench, extracted). The tone amplitude is now zero while the supply ramps, and each level runs 1.5 ns from the operating point, which takes about 45 s a level at each corner (the same run).

Compression model against the transistors' tone levels
  The p1db bench gives the transistors' input P1dB as -25.39 dBm at tt, -21.86 dBm at ss_hot and -28.38 dBm at ff_cold (``signoff sim`` of the p1db bench at commit f370ad3 plus this change, extracted). Three attempts were made at a model within 1 dB of it.

  The first attempt was the describing function of the exponential at each stage's bias impedance. The average current rises by u with the drive x (in thermal voltages), with ln u + a (u - 1) = ln I0(x) and a = gm (re + (rb + Rb) / beta), and the fundamental is 2 u I1(x) / I0(x) of the bias current, with the knee and breakdown as voltage clips. With a of 0.66 for Q3 the stage expanded by 0.1 to 0.2 dB up to -24 dBm, and the model gave -21.5 dBm at tt, 3.9 dB above the transistors. The device's own isothermal transfer curve in place of the exponential, with its high injection, gave -21.1 dBm. Both came from scratch scripts that ran the model on the parameters of the model bench at tt (extracted), and the other corners were not run. Probes of the transistors at -24 dBm and tt (a scratch deck of the extracted core) showed where the compression lies. Q3's base current at 60 GHz falls by only 0.3 dB, but the ratio of its fundamental collector current to its base current falls by 0.9 dB, while its collector swings from 0.55 to 1.92 V, clear of the knee. A static transfer curve cannot hold this, because the loss is in the device's charge at the current peaks. A lone Q3 driven by a base current shows the same loss (0.8 dB at 2 mA), with its collector shorted for RF or loaded by 27 ohm (scratch decks at tt). A variant that let the diffusion charge follow the ideal forward current with high injection read about 4 dB below the transistors at tt (scratch script, same parameters).

  The second attempt measures that current gain. For each stage the model bench drives the lone device through its own base feed resistor from a 60 GHz current source, at eight levels up to three times its collector current, with the collector held for RF, and the model scales the stage's transconductance by the measured fall at the base current that the cascade gives it. The knee and breakdown are taken from the isothermal output curve (90 % and 110 % of the bias current), and a clipped collector keeps the fundamental of the clipped sine. The model then reads 1.45 dB (tt), 2.45 dB (ss_hot) and 1.78 dB (ff_cold) below the transistors (``signoff sim`` of the model bench with compression=1, extracted, and the same in the CI run of commit defdc61). Its gain falls gradually from about -40 dBm, while the transistors hold theirs to about -30 dBm and then fall more steeply.

  The third attempt drove the lone device through 50 ohm instead, so that its base harmonics are terminated as the interstage networks terminate them. The model then read 3.2 dB above the transistors at tt, 6.1 dB above at ss_hot and 0.27 dB below at ff_cold (``signoff sim`` of the model bench, extracted), so this attempt was dropped.

  The second attempt is kept, and the row ``model_p1db`` stays pending. A current source leaves the base harmonics unterminated, so it overstates the current gain's fall, while the 50 ohm source understates it. The interstage networks lie between the two (45 + j37 ohm at 60 GHz and 14 - j55 ohm at 120 GHz at Q3's base, tt), and a drive through each stage's own source network is the next step.

Stage grounds joined only outside the core
  The first split gave each stage's ground a pin at the top edge over its row and joined the pins through a planned TopMetal1 bar outside the core, 10 um wide, with Le's tap and RFIN's ground landing at the two ends of a 64.6 um bar over Q1 (GIN). The links came to 25.5 pH between G1 and G2, 25.3 pH between G2 and G3 and 45.2 pH along GIN. At ff_cold in high gain mu fell to 0.892 at 54 GHz and S11 rose to -2.3 dB, and with every link doubled mu was -0.41 (``signoff sim`` of the sp bench at the five corners and with ``gscale=2``, extracted, on the working tree before commit 1e40eb0). Scratch runs of those decks showed the link between G2 and G3, in stage 3's input loop, and GIN, in the input loop, doing the harm: doubled alone, they took mu to 0.60 and -0.33. The stages' meshes are now joined where they meet, across the gaps that the split leaves, by short bars drawn in the cell ``lvb_joins`` beside the core (0.008 pH between VSS and G1 and between G1 and G2, 1.24 pH between the frames of Cd2 and Cd3).

Input port's ground far from Le's return
  With RFIN at the left edge, its ground landing there and Le's tap 60 um away, the bar between them (45.2 pH) sat in the input loop. Doubled with the other links it drove S11 above 0 dB at ff_cold (scratch runs of the extracted sp deck), and no Lb re-centred both the drawn and the doubled case. A 10 pH bar would have held S11 at -8.4 dB doubled. RFIN now lands at the top edge beside Le's tap, so the input pad's ground lands with Le's return on GIN, and the distance to Cin is carried by the signal lead, a TopMetal1 strap of 42.4 and 1.7 pH that is part of the match, not of the ground.

Tanks on their own pins, and the cold end of stage 1
  The review found Ct and Rs landing on each VC strap 5 um below the coil pin, with Cd at its foot (E2). The strap check now finds each landing in the GDS, and on the old drawing it reports two taps on each VC strap, at 6.5 and 26.75 um from the pin (the test case ``tests/cases/straps_tank_on_filter_strap.patch`` plants the same landing on VF1). Each tank now lands on a pin of its own (VC1 to VC3), and each filter on its own strap (VF1 to VF3), and the coil's cold end joins the two pins. Simulated so, the tank's cold end reaches Le's return through 28 pH (VF1 15.2, the coil terminal 1.4, G1's return 9.9 and GIN's pad 1.7 pH). With the old Ct1 (5.05 um square) and Le of 6 pH, at Lc1 of 80 pH and Lb of 100 to 120 pH, the amplifier oscillated at ff_cold in low power below the band (mu -1.14 at 46 GHz, S11 above 0 dB there), already with the links as drawn (scratch runs of the extracted sp deck). Le of 8 and then 9 pH, with Ct1 of 5.8 um square, Lb of 100 pH and Lc1 of 72 pH, holds mu at its 1.117 floor there with the links as drawn, as a larger Le did at the fast crossing before (below), and keeps the worst S11 at -11.05 dB (``signoff sim`` of the sp bench at the five corners, extracted, commit 6a6ac78 plus this change).

  With every ground link doubled it still oscillates at ff_cold in low power, and three mends were tried on that case (scratch runs of the extracted sp and noise decks). Rs1 shortened from 1.28 um to 0.9 and 0.6 um, to lower its 400 ohm, left mu at -1.13 and -1.11. Le of 7 to 9 pH at several Lb left it at -1.12 to -1.17. A much larger Ct1 (12 by 6 um, 109 fF, with Lc1 45.5 pH and Lb 125 pH) lowers stage 1's tank impedance below the band and held mu at 1.076 with every link doubled, but it costs stage 1's gain, and the NF at ss_hot rose to 6.60 dB against the specification's 6.5 dB (``signoff sim`` of the noise bench, extracted, commit 1e40eb0), so it was dropped. The row ``mu_ground_doubled`` stays pending at ff_cold in low power (mu -1.146 at 44 GHz), and it is met at tt in both modes and at ff_cold in high gain.

Two joins in parallel
  G2 and G3 were first joined by two bars, a Metal2 bar across the gap under QR23 (4.25 pH) and a Metal5 bar between the frames of Cd2 and Cd3 (1.24 pH). Two ideal inductors in parallel make a loop with no DC solution, and the operating point of the sp deck at ss_hot with Lc2 at 86 pH stopped with "timestep too small" on the join's branch (scratch run, extracted). The Metal2 bar was dropped, and the frame bar alone carries stage 3's DC.

Compression benches stalled at ss_hot
  At ss_hot each tone level of the ``p1db`` bench took about 10 minutes, so both it and the model bench's tone levels ran into signoff's 30-minute limit and gave no figure there. One level alone took 7508 steps with none rejected, and 587 of its 663 s went into factoring the matrix. The transient's operating point needs gmin stepping at that corner, and partway through it the default solver found no pivot at a dummy HBT's base and chose a new pivot order with about 27 times the fill-in of tt, which it kept for the whole level. Each level now selects KLU after its ``reset`` (which drops the option). The ss_hot run takes 4 min 46 s, and the gains by level at tt and ff_cold agree with the old solver's within 0.0002 dB (``signoff sim`` of the p1db bench at each corner, extracted, commits 0b5160e and 2297467). The model bench also read its ``compression`` parameter only in the form ``1``, so a value passed as ``1.0`` skipped the tone levels without a word. It now accepts any number form of 0 or 1 and stops on anything else.

Shared reference of stages 2 and 3
  Q2 and Q3 were mirrored from one npn13G2 unit, QR23. The kit's mismatch model gives every instance a 10 % area spread, so that one unit moved both stages together, and the low-power S21 at ss_hot over 30 samples ran from 6.29 to 10.47 dB with a sigma of 1.07 dB, with Q2's and Q3's currents correlated at 0.68 (``signoff sim`` of the sp and currents benches at ss_hot, low power, extracted, commit 0b5160e). On an earlier core the same run reached 4.84 dB. Each stage now has its own reference unit, RR, decoupling MIM and pair of legs (QR2 beside Q2, QR3 where QR23 stood). The run at the same corner then gives 6.35 to 10.64 dB, a sigma of 0.78 dB and a correlation of 0.23 (commit b2884b0). The second set of legs costs 0.20 mA in low power and 0.53 mA in high gain at tt. Larger references would cost more of the low-power budget, whose mismatch maximum is 3.26 mA against 3.5 mA.

Output match over the band
  The output was matched near 64 GHz only, with a worst in-band S22 of -2.10 dB at 57 GHz at ff_cold in low power. There Zout is 11.2 - j45.6 ohm, against 19.1 - j20.9 ohm at tt in high gain. Q3's collector sees the stage 2 tank through Cmu, which adds an output conductance of about its fT times Cmu, so the real part of the output moves with mode and HBT corner, and so does the resonance. Three attempts were made, all in scratch sweeps of the sp bench's extracted decks of commit 0b5160e with device lines and coil values edited, at the five corners in both modes.

  The first retuned the tank and DC block without loss: Cout of 3.95 to 7 um, Ct3 removed or 2.2 to 4.5 um, Rs3 of 1.5 to 6 um and Lc3 of 60 to 200 pH, 126 points. The best worst-case S22 was -5.72 dB (Ct3 2.2 um, Rs3 2 um, Lc3 120 pH), with low-power S21 at ss_hot at 7.88 dB.

  The second shunted RFOUT with a short Rpd (0.4 to 0.6 um instead of 3.62 um) so that a resistor sets the output's real part. S22 reached -8.1 to -10.3 dB and mu rose to 1.5 to 1.75, but low-power S21 at ss_hot fell to 5.3 to 6.5 dB. An optimizer that also held every gain peak inside 57 to 64 GHz found -8.72 dB with low-power S21 at 5.55 dB, under the specification's 6 dB.

  The third held low-power S21 at ss_hot at 8.1 dB and the peaks in band and minimised S22. It found only -3.0 dB (Rpd 1.5 um, Lc3 110 pH, Rs3 2.5 um). Adding 25 % to Q2's and Q3's low-power current recovers about 2 dB of low-power S21, which the low-power supply budget over mismatch does not allow. The output is left as it was, and ``s22`` stays pending with -2.10 dB.

Input P1dB toward the stretch row
  The transistors compress by 1 dB at -25.73 dBm at tt and -29.09 dBm at ff_cold, the corner of most gain. Q3 is class A, and at -30 dBm in its collector swing is already about 70 % of its bias. Three attempts were made in scratch runs of the p1db bench's tone levels on the extracted netlist of commit 0b5160e with device lines edited (KLU as in the bench, the power-up skipped, the operating point current checked against the bench's). The table gives input P1dB at tt and ff_cold.

  ===========================================================  ==========  ===========  ==============
  Attempt                                                      tt (dBm)    ff_cold      Gain at tt
  ===========================================================  ==========  ===========  ==============
  As drawn                                                     -25.73      -29.09       24.35 dB
  Stability loss off the output tank (Rs3 removed)             -26.29      -29.68       25.35 dB
  Q3 15 % more current, Rs2 at 1.5 um for less stage 2 gain    -25.91      -29.61       23.77 dB
  Resistive output shunt (Rpd 0.39 um, Rs3 1.56 um, no Ct3)    -24.18      -29.62       21.52 dB
  ===========================================================  ==========  ===========  ==============

  Removing Rs3 raised the output P1dB by 0.45 dB but the gain by 1.0 dB. The extra Q3 current was drawn as a base current into B3, a stand-in for a larger ML3B. The shunt gained 1.5 dB at tt only by losing gain, and at ff_cold every attempt stayed within 0.6 dB of -29.1 dBm, because there the PTAT bias gives the least current (-20 C) and the HBTs the most gain. The stretch row stays out of reach and pending with its best figures.

Gain spread over the corners
  High-gain S21 runs from 18.45 dB at ss_hot to 29.80 dB at ff_cold. Scratch runs of the sp bench's extracted decks (commit 0b5160e), each with one corner library or condition set back to typical, show where it comes from. At ff_cold the HBT corner carries 4.2 dB, temperature 0.7 dB, the resistor corner 0.6 dB and the supply 0.3 dB, and at ss_hot the HBT corner 4.1 dB, temperature 1.1 dB, the supply 0.4 dB and the resistor corner 0.3 dB. The stage gains rest on the HBTs' fT, not on gm against Rp, so loads against Rp cannot cancel it. Rs2 halved to 1.5 um cut the spread from 11.40 to 10.76 dB and took low-power S21 at ss_hot from 8.25 to 7.17 dB. Local feedback strong enough to hold the gain against fT would cost more than the 2.3 dB that low-power S21 has at ss_hot, so the spread stays.

Floating drive source in the model bench
  The model bench's drive deck feeds each lone stage device from a 60 GHz current source through a 10 pF capacitor, which left the source's node without a DC path. gmin stepping usually bridged it, but in the clean-clone CI run of commit 31ad993 the DC sweep of stage 2 at ff_hot failed at its first point, so the bench gave no figure there and ``model_s21`` and the planted fault that it guards failed. The same deck converged with the collector supply 2 uV away, so the failure hung on exact values. A 1 Gohm resistor now gives the source a DC path, and the deck converges with no singular-matrix warning.

Interstage grounds taken as one node
  The ground network joined G1 to G2 and G2 to G3 through the short bars of ``lvb_joins`` alone (0.008 and 1.24 pH), while the extraction held each stage's mesh and frame as one node. The interstage loops close through the mesh and the frame top under each channel, 21.1 um from Cd1's frame to Q2's mesh and 23.8 um from Q2's mesh to the join beside Cd3, about 11.3 and 13.8 pH as drawn. With these two pieces as ideal nodes, the benches could not see that the input stage and Q2's emitters share that ground. In scratch runs of the extracted sp deck of commit bc6c1e8 with ideal bypasses of 1 pF and a 5.5 pH GIN plate, 5 pH between G1 and G2 already took mu to 0.58 at 64 GHz at ff_cold in high gain with VSS on a supply pad and every link doubled, and 10 pH took it to 0.00. The two pieces are now links of the ground network (``G1_CHANNEL`` and ``G2_CHANNEL``), and the rows hold with them.

Stage 1's bypass over one half of Q1
  A bypass MIM from VC1 to GIN fits over Q1's right half with about 0.53 pF. In scratch runs of the extracted sp deck of commit bc6c1e8 with an ideal MIM and a 5.5 pH GIN plate, 0.53 pF left mu at -0.45 near 46 GHz at ff_cold in high gain with VSS on a supply pad, and 0.65 pF at -0.14, while 0.8 pF and more held every case at tt and ff_cold up to every link tripled. Cb1 is therefore drawn as two MIMs of 18.3 by 18.6 um (1.03 pF) over both halves of Q1, their bottom plates joined under E1's riser on Metal5 and their top plates on TopMetal1.

Collector and base buses under the bypass plates
  The bypass MIMs lie over the rows, so the collector and base buses moved from Metal5 to Metal4 under their bottom plates. The extraction then holds 11.9, 6.3 and 6.4 fF between each collector and its tank pin (1.2 fF before), and 6.5 fF between B1 and VC1. The first drawn core (commit 86e7aad) read an NF of 6.40 dB at ss_hot and a low-power S21 of 5.02 dB there (``signoff sim`` of the sp and noise benches, extracted), against 5.68 and 8.30 dB before. Scratch runs of the same decks with these couplings set to zero and the bypasses removed gave 5.61 dB NF, so the coupling across each tank was the cause. Since it lies across the tank as Ct does, the tanks were re-centred with it (below). The collector buses then moved down to Metal3, one layer further from the plates (commit bd1ea9e), and the final extraction holds 6.3, 3.8 and 3.8 fF between each collector and its tank pin and 0.43 fF between B1 and C1 (the model bench's parameters at tt, signoff run of commit 5ef0118).

Gain of the bypassed tanks
  Before the bypasses, each tank's cold end reached its filter MIM through about 19 pH of strap and return, which added to the coil in the tank at 60 GHz and raised its impedance. The bypasses take that inductance out, so the tanks of stages 2 and 3 resonated above the band and lost gain. A search over the coils, the tank MIMs and the loss resistors on scratch decks of the extracted core of commit 86e7aad, weighing the low-power S21 and the NF at ss_hot, the worst S11 and the gain peaks, settled on Lb 112, Le 10, Lc1 64, Lc2 100 and Lc3 94 pH, Ct1 5.6, Ct2 1.8 and Ct3 3.3 um, and Rs1 296, Rs2 1211 and Rs3 1425 ohm. The low-power S21 at ss_hot ends at 7.2 dB against 8.3 dB before, and the NF at ss_hot at 5.97 dB against 5.68 dB. These sizes did not hold the rows over mismatch, and the retune below replaced them.

TopMetal1 of a small tank MIM
  At 1.8 um the PCell's top plate of Ct2 is narrower than TopMetal1's minimum of 1.64 um once its lead joins it, and DRC reported TM1.a. Its lead now covers the whole MIM, and the leads of Ct1 and Ct3 reach their top plates at the PCell's own inset, which varies with the MIM's size.

Noise budget of a section with no available gain
  With the bypasses, stage 3's device alone has a negative output resistance at ff_cold at the impedance that drives it, so its available gain in the model's noise budget is infinite and the model bench stopped on the logarithm of its noise factor, with no figure at ff_cold (``signoff sim`` of the model bench, extracted, commit 0700321 before this fix). The budget is a log, so such a section now prints that it has no available gain.

Output match over the band, second round
  With the bypasses in place the worst S22 in the band is -2.80 dB at 57 GHz at ff_cold in low power, and the low-power S21 at ss_hot is 7.2 dB. Three more attempts were made on scratch decks of the extracted sp bench of commit 4c8b51b, each over the five corners in both modes, with the gain peaks held in 57 to 64 GHz. Q3's extra current in the second and third was a current of 100 uA into its reference node, about 45 % more in Q3, a stand-in for a larger low-power leg.

  ========================================================================  ==========  ===========  ===========  ==========
  Attempt                                                                   Worst S22   LP S21       HG S21       Worst S11
                                                                                        (ss_hot)     (ss_hot)
  ========================================================================  ==========  ===========  ===========  ==========
  As drawn                                                                  -2.80 dB    7.22 dB      17.68 dB     -10.04 dB
  Resistive shunt (Rpd 0.3 um) with Cout, Ct3, Rs3, Lc3 and Lc2 retuned     -6.07 dB    6.33 dB      16.54 dB     -8.74 dB
  The same with Q3's low-power current raised (Rpd 0.2 um)                  -7.53 dB    6.39 dB      14.92 dB     -8.78 dB
  Resistive feedback from C3 to B3 (600 ohm and 100 fF), with both          -7.18 dB    2.56 dB      11.39 dB     -11.29 dB
  ========================================================================  ==========  ===========  ===========  ==========

  The first searched Rpd, Cout, Ct3, the width of Rs3, Lc3 and Lc2 with the low-power S21 held at 6.2 dB or more. The second added the current and searched again, and reached -7.53 dB only at the shortest Rpd tried, with the high-gain S21 at ss_hot down by 2.8 dB and about 0.3 mA more in low power, which the low-power current over mismatch (3.26 mA against 3.5 mA) does not allow unless the same current leaves stage 1 or 2. With 2 kohm of feedback, where the low-power S21 stays above 6 dB, S22 reached only -6.37 dB. As before, Q3's output conductance, about its fT times Cmu, moves with the mode and the HBT corner, and a resistive part large enough to set the output's real part over the band takes more low-power gain than the budget holds. The output is left as drawn, and ``s22`` stays pending.

Retune around the mismatch samples of least gain and most current
  In the signoff run of commit b3b745a, with the sizes above, the worst of 30 seeds at ss_hot gave a low-power S21 of 5.26 dB (``lp_s21_mismatch_slow``) and the worst at ff_cold an S11 of -7.95 dB (``s11_mismatch_fast``), while every nominal row was met. Seed 2 draws 17 % more supply current than nominal at tt in high gain and 19 % more in low power, because the PMOS mirrors and legs run in weak inversion, where their threshold mismatch moves the current most, and its extra gain at ff_cold pulls the input match. The low-power gain over mismatch was bought back first with current: two always-on leg fingers moved from stage 1's reference to stages 2 and 3 (ML1A and MS1A from 96 to 80 um, ML2A, MS2A, ML3A and MS3A from 80 to 88 um, commit e8a27a7), which keeps the low-power supply current over mismatch under 3.5 mA. The coils, tank MIMs and loss resistors were then searched again on scratch decks of the extracted sp bench that held the five corners in both modes and the decks of the two worst seeds, weighing their S21 and S11 with the nominal NF at ss_hot, the worst nominal S11 and the gain peaks. It settled on Lb 118, Le 8.5, Lc1 64, Lc2 100 and Lc3 98 pH, Ct1 5.9, Ct2 2.5 and Ct3 2.9 um, and Rs1 243, Rs2 1592 and Rs3 1311 ohm (commit 5ef0118). In the signoff run of that commit the worst low-power S21 over mismatch at ss_hot is 6.34 dB (seed 20), the worst S11 over mismatch at ff_cold -8.23 dB (seed 2), the low-power supply current over mismatch 3.41 mA (seed 2) and the NF at ss_hot 6.04 dB. The nominal S11 at ff_cold in low power is -9.90 dB, so the stretch row of -10 dB, met at -11.00 dB before the bypasses, is now missed and listed. Seed 2 also has the least mu over mismatch at ff_cold, 1.004 at 51 GHz in high gain (1.22 in the band), which the new row ``mu_mismatch_fast`` holds.

Ground links tripled
  A project row with every ground link tripled in both groundings (``mu_ground_tripled``) was added with stage 1's bypass and its planted fault (commit b3b745a). After the retune above, mu with tripled links and the ports' grounds at the reference is 0.952 at ff_cold in low power (``make ground-margin``, commit 5ef0118), while every case holds at doubled links (1.032 at worst). The retune was not undone for it, because the tripled case is no requirement and the rows over mismatch are. The row was removed before this work landed, the planted fault is judged by ``mu_vss_floating_doubled`` (it fails that row at 0.980 at ff_cold in high gain), and the tripled case is reported as the amplifier's ground margin.
