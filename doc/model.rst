Verilog-A model
===============

model/lna.va describes the amplifier as a two-port between rfin, rfout and vss, for system simulations and
for records that are too long to run on the transistors, such as two-tone linearity. It has no supply pin
and no bias. We fit it again at every corner, to runs of the extracted core at that corner, so each corner
has its own parameter file (a .model card) and the model carries no corner arithmetic of its own.

The model has both gain steps. An instance parameter, bypass, picks the mode: 0 (the default) is the
running amplifier, and 1 is the bypass path with the amplifier powered down. One card holds the parameters of
both modes, so the same card serves ``Nlna rfin rfout 0 lna_fit`` and ``Nlna rfin rfout 0 lna_fit bypass=1``.
We chose a parameter over a control pin because the model has no supply, bias or logic for the pins to act
on, and a user who wants the mode-change transient has to run the transistors anyway (the mode bench).

Equations
---------

In small signal the model is a Y-parameter two-port, I1 = Y11 V1 + Y12 V2 and I2 = Y21 V1 + Y22 V2, with

.. code-block:: text

   Y11 = 1 / (1/(s Cs1) + 1/(g1 + ga1/(1 + s/wa1) + s C1))
   Y22 = 1 / (1/(s Cs2) + 1/(g2 + ga2/(1 + s/wa2) + s C2))
   Y12 = g12 + s C12
   Y21 = y21 (s/(s + wh))^2 / ((1 + s/wp1)(1 + s/wp2))

Each port admittance is a coupling capacitor (CIN, COUT) ahead of a shunt-feedback port whose conductance
falls as the stage's gain rolls off, which is roughly (1 + A(s))/RF. The forward path has two high-pass
poles from the coupling capacitors and a pair of poles above the band. In large signal the forward path is
driven by vlim tanh(V1/vlim) in place of V1, so the gain compresses ahead of the poles and the input
admittance does not change with level.

Noise is a voltage source vn in series with the input and a current source in into the input node, both
white, with a real correlation rho. With a source resistance Rs the input-referred density is
e^2 = vn^2 + in^2 Rs^2 + 2 rho vn in Rs.

In bypass the model is a passive pi network: an arm to vss at each port and a series resistance between them,

.. code-block:: text

   Ya = ga + s Ca + s Cba / (1 + s Rba Cba)      (at rfin)
   Yb = gb + s Cb + s Cbb / (1 + s Rbb Cbb)      (at rfout)
   Y11 = Ya + 1/Rt,  Y22 = Yb + 1/Rt,  Y12 = Y21 = -1/Rt

Each arm is a conductance, a capacitance and a series R-C branch, which together follow the powered-down
amplifier's port loading (its conductance rises and its capacitance falls across the band). Rt is the
through resistance of S1 and S2 with the line between them. Every resistance makes its own thermal noise,
4kT/R at the circuit's temperature, so the network's noise follows from its admittances as for any passive
network, and nothing about noise is fitted in this mode.

The mode scales each network's port currents, by 1 - bypass for the amplifier and by bypass for the pi
network. The idle network stays in the matrix with its internal nodes defined, and draws nothing from the
pins.

Parameters
----------

The values are those of the typical corner from the model bench on commit 3a407ce, with the model's bypass
mode added in the working tree and not yet committed, rounded. Each parameter's unit and allowed range are
given in model/lna.va.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Symbol
     - Meaning
     - tt
   * - c_series_in
     - Cs1
     - input coupling capacitance
     - 14.5 pF
   * - g_in, g_in_rolloff, f_in_rolloff
     - g1, ga1, wa1/2pi
     - input conductance, its part that rolls off, and the roll-off frequency
     - 4.05 mS, 24.0 mS, 3.11 GHz
   * - c_in
     - C1
     - input shunt capacitance
     - 0.80 pF
   * - c_series_out
     - Cs2
     - output coupling capacitance
     - 21.7 pF
   * - g_out, g_out_rolloff, f_out_rolloff
     - g2, ga2, wa2/2pi
     - output conductance, its part that rolls off, and the roll-off frequency
     - 28.5 mS, -12.1 mS, 10.0 GHz
   * - c_out
     - C2
     - output shunt capacitance
     - 0.35 pF
   * - g_reverse, c_reverse
     - g12, C12
     - reverse feedthrough
     - -0.150 mS, -4.2 fF
   * - y_forward
     - y21
     - forward transadmittance in the band
     - -0.334 S
   * - f_highpass
     - wh/2pi
     - double high-pass corner
     - 233 MHz
   * - f_pole1, f_pole2
     - wp1/2pi, wp2/2pi
     - poles above the band
     - 3.60 GHz, 9.64 GHz
   * - v_limit
     - vlim
     - limit of the forward path's controlling voltage
     - 60.6 mV
   * - noise_v, noise_i, noise_corr
     - vn, in, rho
     - equivalent input noise
     - 0.695 nV/rtHz, 12.6 pA/rtHz, 0.416
   * - bypass_r_series
     - Rt
     - series resistance in bypass
     - 36.7 ohm
   * - bypass_g_in, bypass_c_in
     - ga, Ca
     - conductance and capacitance of the arm at rfin
     - 2.61 mS, 591 fF
   * - bypass_c_in_branch, bypass_r_in_branch
     - Cba, Rba
     - R-C branch of the arm at rfin
     - 452 fF, 716 ohm
   * - bypass_g_out, bypass_c_out
     - gb, Cb
     - conductance and capacitance of the arm at rfout
     - 0.905 mS, 559 fF
   * - bypass_c_out_branch, bypass_r_out_branch
     - Cbb, Rbb
     - R-C branch of the arm at rfout
     - 263 fF, 139 ohm

A negative g_out_rolloff means that the output conductance rises with frequency. The fit refuses a port
whose conductance would be negative at DC or at high frequency, or whose shunt capacitance is negative, so
both port admittances stay passive. In bypass every element must come out positive, so the pi network is
passive by construction.

Fit
---

The model bench (``signoff sim signoff/lna.toml model --corner CORNER``) runs two decks on the extracted core
with its midpoint inductor. The first (benches/model_core.sp, control pins from benches/high_gain.inc) makes
two AC sweeps from 0.5 to 6 GHz in 0.1 GHz steps (a 1 V source behind 50 ohm at one port and 50 ohm at the
other, then the other way round), three .noise runs with source resistances of 10, 50 and 250 ohm, and the
compression bench's power staircase at 2.4 GHz. The second (benches/model_bypass_core.sp, control pins from
benches/bypass.inc) makes the same two sweeps in bypass from 0.7 to 4.2 GHz and one .noise run at 50 ohm.
It took about 1 s of the bench's 44 s at tt. measure/write_model_card.tcl then writes the card from both runs, with
the procedures of measure/model_library.tcl:

- The sweeps are turned into S and then Y parameters at each point.
- Each port admittance is fitted by a simplex over its coupling capacitance and roll-off frequency, from
  nine starts. For each pair the three other values follow from a linear least-squares fit behind the
  coupling capacitance, weighted so that each point counts as it would at the port.
- The forward path is fitted by a simplex over its three corner frequencies, with y21 following as a real
  least-squares scale, so its sign is fitted too. The reverse feedthrough is a linear fit.
- vlim is solved so that the model's input 1 dB compression point at 2.4 GHz, worked out from the fitted
  two-port and the describing function of tanh, equals the transistors' from the staircase.
- vn, in and rho are solved exactly from the three input-referred densities at 2.4 GHz.
- In bypass, 1/Rt is the real least-squares fit of the transfer admittance, averaged over Y12 and Y21
  because the network is reciprocal. Each arm (Y11 or Y22 plus that average) is linear in g, C and Cb once
  the branch's time constant Rb Cb is fixed, so the time constant is scanned from 0.1 ps to 10 ns at 20
  points a decade and the best point refined by the simplex.

The fit exits non-zero with a message when a simplex does not settle within its step count, a port or an
arm comes out not passive, the bypass sweep gives no positive series conductance, or the noise densities
give no positive vn and in or a correlation beyond 1.

The bench then compiles model/lna.va with OpenVAF into the run folder and simulates the model alone between
50 ohm ports with the same sweeps, noise runs and staircase, plus two tones at 2.4 and 2.41 GHz. A second
deck (benches/model_bypass_alone.sp) repeats the bypass sweeps and noise run on the model with bypass=1,
at the corner's temperature.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - s21_transistor_db, s21_model_db
     - S21 at 2.4 GHz of the extracted core and of the model
   * - s21_error_db
     - their difference in magnitude (row model, at most 0.5 dB at tt)
   * - s21_band_error_db
     - greatest difference from 0.7 to 4.2 GHz
   * - ip1db_transistor_dbm, ip1db_model_dbm
     - input 1 dB compression at 2.4 GHz from the staircase
   * - nf_transistor_db, nf_model_db
     - noise figure at 2.4 GHz from .noise at 50 ohm, without the gate-resistance term of the noise bench
   * - nf_transistor_4g2_db, nf_model_4g2_db
     - the same at 4.2 GHz
   * - iip3_dbm
     - two-tone input intercept of the model (row iip3, stretch, at least -10 dBm at tt)
   * - iip3_level_dbm, iip3_fundamental_slope, iip3_im3_slope
     - the power a tone at which it is extrapolated, and the slopes up to 10 dB higher
   * - bypass_s21_transistor_db, bypass_s21_model_db
     - S21 at 2.4 GHz in bypass, extracted core and model
   * - bypass_model_error_db
     - their difference in magnitude (row model_bypass, at most 0.5 dB at tt)
   * - bypass_band_error_db
     - greatest difference in bypass from 0.7 to 4.2 GHz
   * - bypass_nf_transistor_db, bypass_nf_model_db
     - noise figure in bypass at 2.4 GHz from .noise at 50 ohm

The two tones are read by correlation over 10 to 110 ns of a 1 ps grid, which holds whole cycles of 2.39,
2.40, 2.41 and 2.42 GHz. The intercept is extrapolated from -40 dBm a tone, and the bench fails unless the
slopes between -40 and -30 dBm are 1 and 3 within 0.2.

Results
-------

The tables give the figures of ``signoff sim signoff/lna.toml views model --corner CORNER`` (the command of
make's view rule) on the same tree, one run a corner on the extracted core. S21 and P1dB are at 2.4 GHz. The noise figure at 2.4 GHz
in high gain is the same for the model and the transistors at every corner, because the noise is fitted
there.

.. list-table:: High gain
   :header-rows: 1

   * - Corner
     - S21, transistors (dB)
     - S21, model (dB)
     - error (dB)
     - P1dB, transistors (dBm)
     - P1dB, model (dBm)
     - NF at 4.2 GHz, transistors (dB)
     - NF at 4.2 GHz, model (dB)
     - IIP3, model (dBm)
   * - tt
     - 17.41
     - 17.56
     - 0.15
     - -17.84
     - -17.75
     - 4.65
     - 4.08
     - -8.88
   * - ss_hot
     - 17.02
     - 17.22
     - 0.20
     - -19.41
     - -19.31
     - 5.88
     - 5.00
     - -10.44
   * - ss_cold
     - 18.18
     - 18.35
     - 0.17
     - -19.68
     - -19.55
     - 4.09
     - 3.49
     - -10.72
   * - ff_cold
     - 17.16
     - 17.29
     - 0.13
     - -16.80
     - -16.78
     - 3.83
     - 3.47
     - -7.86
   * - ff_hot
     - 12.34
     - 12.51
     - 0.17
     - -13.06
     - -13.10
     - 6.46
     - 5.70
     - -4.11

.. list-table:: Bypass
   :header-rows: 1

   * - Corner
     - S21, transistors (dB)
     - S21, model (dB)
     - error (dB)
     - greatest error, 0.7 to 4.2 GHz (dB)
     - NF, transistors (dB)
     - NF, model (dB)
   * - tt
     - -5.24
     - -5.27
     - 0.024
     - 0.031
     - 4.25
     - 4.69
   * - ss_hot
     - -6.22
     - -6.26
     - 0.040
     - 0.050
     - 5.73
     - 6.13
   * - ss_cold
     - -5.15
     - -5.18
     - 0.026
     - 0.034
     - 3.45
     - 3.88
   * - ff_cold
     - -4.48
     - -4.50
     - 0.012
     - 0.017
     - 2.78
     - 3.36
   * - ff_hot
     - -5.85
     - -5.88
     - 0.031
     - 0.039
     - 5.47
     - 5.83

The crossings (ss_lowrc_hot, ff_lowv_cold, ff_highrc_cold) were last run on commit b5b8de8, before the bypass
mode, where the high-gain S21 error was 0.13 to 0.18 dB.

In bypass the model's noise figure is 0.36 to 0.58 dB above the transistors'. The model is right for a
passive network. Worked out through the available gain at 27 C, the bypass bench's own S-parameters at tt
(same tree) give a passive network 4.68 dB at 2.4 GHz, against the model's 4.69 dB. The transistors'
.noise reads low because the kit's nfet, fully on at zero drain-source voltage, makes less channel noise
than 4kT Re(Y). A lone S2 (80 um, 1.8 V on its gate, tt) in a scratch deck that was not kept gave 1.05 dB
less noise power than 4kT Re(Y) from 1 to 3 GHz. The bypass views carry the transistors' .noise, so they read low in the same
way.

With the stage-2 feedback fault (tests/faults/stage2_feedback_quarter.patch, RF2 at a quarter) applied to a
copy of commit b5b8de8 and the core drawn again, the model's S21 at 2.4 GHz falls from 17.52 to 15.03 dB at
tt and from 12.73 to 10.30 dB at ff_hot. The patched transistors give 14.85 and 10.12 dB.

Scope
-----

In high gain the model follows the extracted core from 0.5 to 6 GHz in small signal, its compression at
2.4 GHz and its noise at 2.4 GHz. In bypass it follows the small signal from 0.7 to 4.2 GHz. Note the
following limits:

- Noise is white, so the model's noise figure is flat. It equals the transistors' at 2.4 GHz by
  construction and reads low at 4.2 GHz, where the transistors' noise figure rises.
- The intercept follows from the shape of tanh fitted to the 1 dB compression point, which puts IIP3 about
  9 dB above P1dB. The twotone bench (``signoff sim signoff/lna.toml twotone --corner tt``) runs the same two
  tones on the extracted core and reads them with the same code. On commit b5b8de8 it gives -8.51 dBm at
  tt, -10.12 dBm at ss_hot and -11.98 dBm at ff_highrc_cold, against the model's -8.93, -10.33 and
  -12.22 dBm, so the model reads 0.2 to 0.4 dB low. It has not been run at the other corners.
- Below 0.5 GHz the high-pass poles are extrapolated, and above 6 GHz the poles are not fitted, so the model
  says nothing about stability out of band (K up to 20 GHz stays with the transistors).
- There is no supply, bias, start-up, power or temperature in the model, and no AM-to-PM conversion. The
  bypass network's thermal noise is the one exception that follows the circuit's temperature.
- Bypass is fitted from 0.7 to 4.2 GHz in small signal. The pi network is linear, so it does not compress
  (the transistors' bypass P1dB is in the bypass_compression bench), and the mode cannot change during a
  run.

Use
---

``make model`` compiles build/model/lna.osdi and copies the typical corner's card to
build/model/lna_model.spice. A deck loads them like this:

.. code-block:: text

   .include build/model/lna_model.spice
   Nlna rfin rfout 0 lna_fit
   Nstep rfin2 rfout2 0 lna_fit bypass=1
   .control
   pre_osdi build/model/lna.osdi
   ...
   .endc

A relative path after pre_osdi is taken from the deck's folder, not from the working folder.
