Noise figure
============

The noise figure is set almost entirely by stage 1. M1 sees the 50 ohm source through the shunt-feedback
match, RF1 sits directly across the input, and stage 2 adds what is left after stage 1's gain. The figures
below are small-signal estimates from .noise on the schematic, with the source resistor held at 290 K and a
noiseless load, plus a hand estimate of M1's gate resistance (80 fingers of 5 by 0.15 um contacted at both
ends, 1.67 ohm).

Budget
------

The budget bench (``signoff sim signoff/lna_schematic.toml budget --corner CORNER``) runs .noise with
per-device spectra and prints each group's share of F - 1. It runs on the schematic, because the extraction
renames the devices, so it lacks the layout's parasitics and reads 0.3 to 0.4 dB below the extracted core's
noise figure. The groups add up to F - 1 from .noise within 0.01 % at every corner (row budget_sum). The table
gives the shares at 4.2 GHz from the runs on commit 9920fcd, and the last line the extracted figure from
signoff/lna.toml on the same commit.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - M1, channel and 1/f noise
     - 0.933
     - 1.411
     - 0.776
     - 0.629
     - 1.461
   * - M1, gate resistance (hand estimate)
     - 0.052
     - 0.065
     - 0.041
     - 0.041
     - 0.069
   * - RF1
     - 0.387
     - 0.409
     - 0.282
     - 0.360
     - 0.583
   * - stage 2 as a whole
     - 0.218
     - 0.319
     - 0.163
     - 0.184
     - 0.557
   * - RD1
     - 0.072
     - 0.113
     - 0.061
     - 0.055
     - 0.163
   * - M2
     - 0.063
     - 0.133
     - 0.063
     - 0.044
     - 0.127
   * - bias feeds and bias blocks
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - the rest (LM, its damping)
     - 0.003
     - 0.004
     - 0.003
     - 0.004
     - 0.005
   * - F - 1, schematic
     - 1.728
     - 2.455
     - 1.389
     - 1.317
     - 2.966
   * - NF at 4.2 GHz, schematic, dB
     - 4.36
     - 5.38
     - 3.78
     - 3.65
     - 5.98
   * - NF at 4.2 GHz, extracted, dB
     - 4.66
     - 5.85
     - 4.08
     - 3.85
     - 6.41

At 2 GHz the shares are smaller by a tenth to a quarter (schematic NF 4.02 dB at tt, 4.84 dB at ss_hot, 3.42 dB
at ss_cold, 3.47 dB at ff_cold, 5.55 dB at ff_hot). The bias blocks are filtered by the gate decoupling and show
no share at all.

What sets the floor
-------------------

The device is not the limit. M1's unit (20 fingers) at stage 1's current density of 22.3 uA/um has NFmin of
0.23 dB at 4.2 GHz and 0.15 dB at 2 GHz at tt, and 0.26 dB at 4.2 GHz at ss_hot (``nfmin`` bench, the least
over a grid of 16 source resistances from 10 ohm to 1 kohm and 16 series inductances from 1 to 100 nH, so an
upper bound of NFmin). The optimum it finds at 4.2 GHz is about 34 ohm in series with 11.7 nH for 20 fingers,
or about 9 ohm and 2.9 nH for M1's 80. No on-chip network of the specified devices can present that, so the
shunt-feedback match presents 50 ohm and the large input capacitance instead, and M1's share stays near 1 at
tt. Note that these models carry no induced gate noise, which also keeps NFmin low.

Three things lift the hot corners above the cold ones:

- Channel noise scales with absolute temperature, so every share rises by about 358/290 at 85 C before any
  change of bias.
- At 1.62 V the DC-coupled stage 1 runs at 6.4 mA (ss_hot) against 8.9 mA at tt, because its current is
  (vdd - VGS1)/RD1. gm1 falls with it, and M1's share grows as 1/gm1.
- At ff_hot the fast, short devices lose output resistance at low VDS, so stage 1's gain falls and stage 2's
  share grows to 0.56.

M1's share alone, 1.4 at ss_hot on the schematic, is a noise figure of 3.8 dB before the layout adds its
0.4 dB, so stage 1's other parts and stage 2 cannot be trimmed far enough to reach 4.5 dB there. On the
extracted core the row nf (4.5 dB at every corner) is met at ss_cold and ff_cold and missed at tt by 0.16 dB,
at ss_hot by 1.35 dB and at ff_hot by 1.9 dB. Raising stage 1's current at tt is held back by the supply power
row (33.7 mW of 34 mW), and raising RF1 by S11 at ss_hot, which already misses.

The midpoint inductor
---------------------

LM is sized by L = (C1 + C2)/(w^2 C1 C2) at 4 GHz, with C1 and C2 read from the operating point by the stages
bench on the extracted core (C1 = 629 fF, C2 = 369 fF at tt, 6.81 nH). M2's source is held near 1/gm2, about
11 ohm, far below the reactance of C2 (103 ohm at 4.2 GHz), so LM resonates with C1 alone, near 2.4 GHz, and
the current handed from M1 to M2 turns rather than peaks. The midpoint bench prints alpha, the current through
LM and its damping resistor over M1's gate voltage, against its value at 0.1 GHz. Alpha comes from the
schematic and the noise figure from the extracted core, except in the undamped row, which is a scratch copy of
the schematic on commit 84b061e (LM 6.67 nH then).

.. list-table::
   :header-rows: 1

   * - Damping across LM
     - alpha at 1 GHz
     - 2.4 GHz
     - 3.1 GHz
     - 4.2 GHz
     - NF at 4.2 GHz
     - K of stage 1
   * - none (scratch copy, tt)
     - 0.96, -25 deg
     - 0.78, -61 deg
     - 0.66, -77 deg
     - 0.49, -97 deg
     - 7.35 dB
     - 0.63 at 2.7 GHz
   * - 1.5 ohm (as built, tt)
     - 1.00, -2 deg
     - 0.99, -4 deg
     - 0.99, -5 deg
     - 0.98, -7 deg
     - 4.66 dB
     - 1.36
   * - LM shorted (tt)
     -
     -
     -
     - 0.99, -7 deg
     - 4.62 dB
     - 1.36

Undamped, the lagging current turns the RF1 loop regenerative and stage 1 is potentially unstable near
2.7 GHz. Any damping that holds K above 1 also shorts the inductor, and the smallest that does costs
0.04 dB against a short (row lm_benefit, noise bench at tt). M2's share of F - 1 at 4.2 GHz is 0.06 at tt,
so even a perfect midpoint could save only about 0.1 dB here. The first design's three attempts (3 to 500
ohm of damping) are in doc/failures.rst.

Cost of the bypass mode
-----------------------

The bypass mode leaves S1's off capacitance at rfin (about 25 fF as drawn), a 1.1 ohm header above RD1 and a
small hold-off nfet at M1's gate. NF at 4.2 GHz at tt on the extracted core reads 4.6565 dB without the mode
(signoff run on commit e67e79e) and 4.733 dB with it (`signoff sim signoff/lna.toml noise --corner tt` on the
working tree after commit 9ad5fe1, S1 at 28 um), 0.077 dB more, within the 0.1 dB that the mode may cost. On
the schematic the same pair reads 4.3586 and 4.4178 dB.
