Cascade noise check and Touchstone views
========================================

The cascade bench checks the amplifier's noise figure a second way. We measure the four noise parameters of
each stage alone on the extracted core, turn them into chain-form correlation matrices, cascade them through
stage 1's chain matrix and the interstage join, and compare the noise figure from a 50 ohm source with
.noise on the whole amplifier. Row cascade holds the difference to 0.3 dB at 2 and 4.2 GHz at every corner.
The same fit, applied to the whole amplifier, gives the noise section of the Touchstone views.

Convention
----------

measure/cascade.tcl uses the two-sided chain-form matrix of Hillbrand and Russer ("An efficient method for
computer aided noise analysis of linear amplifier networks", IEEE Trans. Circuits and Systems, 1976):

    CA = 2 k T0 [[Rn, (Fmin - 1)/2 - Rn Yopt*], [(Fmin - 1)/2 - Rn Yopt, Rn |Yopt|^2]]

A source Zs at T0 = 290 K gives F = 1 + z^H CA z / (2 k T0 Re Zs) with z = [1, Zs*], and two stages in a
row give CA = CA1 + A1 CA2 A1^H, where A1 is the first stage's chain matrix from its S-parameters
(z0 = 50 ohm). The tests in tests/cascade.test build the matched attenuator's matrix by hand from its own
thermal noise, so a factor of 2 in the convention shows up there and not only in the bench.

Noise-parameter fit
-------------------

Each two-port is run under .noise from seven sources, each a noiseless resistor with an ideal L or C in series
(benches/twoport_noise.tcl). F at each source comes from the input-referred noise, and Lane's linear form
F = A + B (Gs + Bs^2/Gs) + C/Gs + D Bs/Gs is fitted by least squares at each frequency.

.. list-table::
   :header-rows: 1

   * - R (ohm)
     - Series L or C
     - Reactance at 2 GHz (ohm)
   * - 50
     - none
     - 0
   * - 25
     - none
     - 0
   * - 100
     - none
     - 0
   * - 50
     - 5 nH
     - +62.8
   * - 50
     - 1 pF
     - -79.6
   * - 25
     - 3 pF
     - -26.5
   * - 100
     - 3 nH
     - +37.7

The fit refuses fewer than four sources, a condition number above 1000 (admittances in units of 20 mS, columns
scaled to unit length) and a residual above 1e-4 of F. This set gives a condition number of 12.3 over the
whole band. A linear two-port lies exactly on Lane's form, so the residual on the core is about 1e-11. A
larger one means that the runs did not see the same circuit.

Note that s2_in sits between the source's series capacitor and CC, so it has no DC path in the stage-2 runs.
The operating point then fails, and ngspice quietly falls back on a transient one in every .noise sweep. The
fit caught this as a residual of 1.5e-4 at ss_lowrc_hot. Each deck now gives the input a 1 Gohm noiseless
resistor to ground, and a run whose log shows a singular matrix or a failed stepping fails the bench.

The cascade bench
-----------------

benches/cascade.tcl writes one deck with five copies of lna_core: stage 1 and stage 2 for S-parameters (as in
benches/stages.sp), the same two for .noise with noiseless terminations, and lna from a noiseless 50 ohm
source, as in the noise bench but with no gate-resistance term. Stage 1's chain matrix loses the bench's 1 nF
DC block, and the 30 fF of Cw_interstage (read from circuits/lna.spice) goes in as a shunt ahead of stage 2.

Figures from `signoff sim signoff/lna.toml cascade --corner CORNER` on commit b5b8de8, one run a corner, extracted
core, in dB:

.. list-table::
   :header-rows: 1

   * - Corner
     - nf_error_db
     - Cascade, 2 GHz
     - .noise, 2 GHz
     - Cascade, 4.2 GHz
     - .noise, 4.2 GHz
     - NFmin stage 1, 2 / 4.2 GHz
     - NFmin stage 2, 2 / 4.2 GHz
   * - tt
     - 0.000042
     - 3.9778
     - 3.9779
     - 4.5752
     - 4.5753
     - 3.245 / 3.295
     - 2.440 / 2.726
   * - ss_hot
     - 0.000039
     - 4.8455
     - 4.8455
     - 5.7697
     - 5.7697
     - 3.842 / 3.996
     - 2.919 / 3.348
   * - ss_cold
     - 0.000032
     - 3.3893
     - 3.3893
     - 4.0065
     - 4.0065
     - 2.711 / 2.776
     - 1.981 / 2.243
   * - ff_cold
     - 0.000047
     - 3.4186
     - 3.4186
     - 3.7779
     - 3.7780
     - 2.752 / 2.720
     - 1.926 / 2.033
   * - ff_hot
     - 0.000068
     - 5.5573
     - 5.5573
     - 6.3407
     - 6.3407
     - 4.413 / 4.493
     - 3.003 / 3.345
   * - ss_lowrc_hot
     - 0.000063
     - 5.0335
     - 5.0336
     - 5.7357
     - 5.7357
     - 4.102 / 4.201
     - 2.947 / 3.295
   * - ff_lowv_cold
     - 0.000053
     - 3.7909
     - 3.7910
     - 4.2135
     - 4.2136
     - 3.033 / 3.011
     - 1.982 / 2.127
   * - ff_highrc_cold
     - 0.000029
     - 3.1506
     - 3.1506
     - 3.6443
     - 3.6443
     - 2.526 / 2.521
     - 1.861 / 2.008

The agreement to 1e-4 dB says that the noise of the shared bias, which the cascade treats as uncorrelated
between the stages, does not matter here. Reworking the tt, ss_hot and ff_hot runs in Tcl shows what the check
would catch. Doubling stage 2's matrix moves the cascade by 0.35 to 0.62 dB, and leaving stage 2 out by 0.39
to 0.73 dB, both beyond the row. Leaving out Cw_interstage costs up to 0.015 dB (ss_hot, 4.2 GHz) and the DC
block 0.0003 dB. A wrong sign on stage 2's Bopt moves it by at most 0.058 dB, which the row would not catch,
but the tests do.

Touchstone views
----------------

`make views` runs the views bench at each locked corner and copies build/views/lna_CORNER.s2p (high gain)
and lna_CORNER_bypass.s2p (bypass) out. Each holds the S-parameters of lna from 0.1 to 20 GHz in 0.1 GHz
steps, then the Touchstone version 1 noise section from 0.7 to 4.2 GHz: NFmin in dB, the magnitude and angle
of Gamma_opt, and Rn over 50 ohm, fitted as above from .noise, so they are small-signal estimates. The
high-gain noise parameters also hold M1's gate resistance (1.667 ohm), which the drawn core's .noise cannot
see. Its correlation matrix, 2kT Rg [[1, yf], [yf, yf^2]] with yf = 1/(50 (1 + A)) and A the stage-1 gain of
the same run, is added to the fitted one, so a 50 ohm source sees the noise bench's figure: 4.7315 dB at
4.2 GHz at tt against 4.7333 dB. Each file's header says whether the term is in.

measure/touchstone.tcl reads the noise section, which starts at the first line whose frequency does not rise.
`make test-views` reads every view back in Tcl (tests/views/views.test) and in scikit-rf
(tests/skrf_check.py), and fails when a view is missing. Beside each Touchstone file `make views` writes the
model card fitted at that corner (lna_CORNER_model.spice, doc/model.rst) and copies the compiled model,
lna.osdi; `make test-views` loads each card with it and compares the model's S21 at 2.4 GHz with the file's.

.. list-table::
   :header-rows: 1

   * - Corner
     - NFmin at 2 GHz (dB)
     - NFmin at 4.2 GHz (dB)
     - Greatest NFmin, 0.7 to 4.2 GHz (dB)
   * - tt
     - 3.794
     - 3.910
     - 3.938
   * - ss_hot
     - 4.444
     - 4.703
     - 4.703
   * - ss_cold
     - 3.172
     - 3.303
     - 3.303
   * - ff_cold
     - 3.305
     - 3.293
     - 3.641
   * - ff_hot
     - 5.293
     - 5.477
     - 5.477

These are from the views and model benches at each locked corner (the view-% commands of the Makefile),
working tree after commit 3a407ce, with the gate term in; on commit b5b8de8, without it, NFmin at 4.2 GHz
read 3.747 dB at tt.
