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
