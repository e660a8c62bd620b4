Verilog-A model
===============

model/lna.va describes the amplifier as a two-port between rfin, rfout and vss, for system simulations and
for records that are too long to run on the transistors, such as two-tone linearity. It has no supply pin
and no bias. We fit it again at every corner, to runs of the extracted core at that corner, so each corner
has its own parameter file (a .model card) and the model carries no corner arithmetic of its own.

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

Parameters
----------

The values are those of the typical corner from the model bench on commit b5b8de8
(build/signoff/model_corners/tt), rounded.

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
     - 4.10 mS, 23.8 mS, 3.21 GHz
   * - c_in
     - C1
     - input shunt capacitance
     - 0.77 pF
   * - c_series_out
     - Cs2
     - output coupling capacitance
     - 20.8 pF
   * - g_out, g_out_rolloff, f_out_rolloff
     - g2, ga2, wa2/2pi
     - output conductance, its part that rolls off, and the roll-off frequency
     - 29.6 mS, -12.3 mS, 10.1 GHz
   * - c_out
     - C2
     - output shunt capacitance
     - 0.27 pF
   * - g_reverse, c_reverse
     - g12, C12
     - reverse feedthrough
     - -0.153 mS, -4.2 fF
   * - y_forward
     - y21
     - forward transadmittance in the band
     - -0.337 S
   * - f_highpass
     - wh/2pi
     - double high-pass corner
     - 238 MHz
   * - f_pole1, f_pole2
     - wp1/2pi, wp2/2pi
     - poles above the band
     - 3.71 GHz, 9.77 GHz
   * - v_limit
     - vlim
     - limit of the forward path's controlling voltage
     - 60.0 mV
   * - noise_v, noise_i, noise_corr
     - vn, in, rho
     - equivalent input noise
     - 0.693 nV/rtHz, 12.4 pA/rtHz, 0.421

A negative g_out_rolloff means that the output conductance rises with frequency. The fit refuses a port
whose conductance would be negative at DC or at high frequency, or whose shunt capacitance is negative, so
both port admittances stay passive.

Fit
---

The model bench (``signoff sim signoff/lna.toml model --corner CORNER``) runs one deck on the extracted core
with its midpoint inductor. It makes two AC sweeps from 0.5 to 6 GHz in 0.1 GHz steps (a 1 V source behind
50 ohm at one port and 50 ohm at the other, then the other way round), three .noise runs with source
resistances of 10, 50 and 250 ohm, and the compression bench's power staircase at 2.4 GHz.
measure/fitmodel.tcl then writes the card from these runs:

- The sweeps are turned into S and then Y parameters at each point.
- Each port admittance is fitted by a simplex over its coupling capacitance and roll-off frequency, from
  nine starts. For each pair the three other values follow from a linear least-squares fit behind the
  coupling capacitance, weighted so that each point counts as it would at the port.
- The forward path is fitted by a simplex over its three corner frequencies, with y21 following as a real
  least-squares scale, so its sign is fitted too. The reverse feedthrough is a linear fit.
- vlim is solved so that the model's input 1 dB compression point at 2.4 GHz, worked out from the fitted
  two-port and the describing function of tanh, equals the transistors' from the staircase.
- vn, in and rho are solved exactly from the three input-referred densities at 2.4 GHz.

The fit exits non-zero with a message when a simplex does not settle within its step count, a port comes out
not passive, or the noise densities give no positive vn and in or a correlation beyond 1.

The bench then compiles model/lna.va with OpenVAF into the run folder and simulates the model alone between
50 ohm ports with the same sweeps, noise runs and staircase, plus two tones at 2.4 and 2.41 GHz.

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

The two tones are read by correlation over 10 to 110 ns of a 1 ps grid, which holds whole cycles of 2.39,
2.40, 2.41 and 2.42 GHz. The intercept is extrapolated from -40 dBm a tone, and the bench fails unless the
slopes between -40 and -30 dBm are 1 and 3 within 0.2.

Results
-------

The table gives the figures of ``signoff sim signoff/lna.toml model --corner CORNER`` on commit b5b8de8,
one run a corner on the extracted core. S21 and P1dB are at 2.4 GHz. The noise figure at 2.4 GHz is the same
for the model and the transistors at every corner, because the noise is fitted there.

.. list-table::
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
     - 17.37
     - 17.52
     - 0.15
     - -17.88
     - -17.78
     - 4.58
     - 4.04
     - -8.93
   * - ss_hot
     - 17.07
     - 17.27
     - 0.20
     - -19.29
     - -19.20
     - 5.77
     - 4.95
     - -10.33
   * - ss_cold
     - 18.12
     - 18.29
     - 0.17
     - -19.66
     - -19.53
     - 4.01
     - 3.46
     - -10.70
   * - ff_cold
     - 17.36
     - 17.49
     - 0.13
     - -17.33
     - -17.30
     - 3.78
     - 3.44
     - -8.38
   * - ff_hot
     - 12.56
     - 12.73
     - 0.17
     - -13.14
     - -13.18
     - 6.34
     - 5.64
     - -4.18
   * - ss_lowrc_hot
     - 15.49
     - 15.67
     - 0.18
     - -16.13
     - -16.04
     - 5.74
     - 5.11
     - -7.17
   * - ff_lowv_cold
     - 15.14
     - 15.28
     - 0.14
     - -15.33
     - -15.34
     - 4.21
     - 3.82
     - -6.38
   * - ff_highrc_cold
     - 19.45
     - 19.58
     - 0.13
     - -21.18
     - -21.00
     - 3.64
     - 3.20
     - -12.22

With the stage-2 feedback fault (tests/faults/stage2_feedback_quarter.patch, RF2 at a quarter) applied to a
copy of the same commit and the core drawn again, the model's S21 at 2.4 GHz falls from 17.52 to 15.03 dB at
tt and from 12.73 to 10.30 dB at ff_hot. The patched transistors give 14.85 and 10.12 dB.

Scope
-----

The model follows the extracted core from 0.5 to 6 GHz in small signal, its compression at 2.4 GHz and its
noise at 2.4 GHz. Note the following limits:

- Noise is white, so the model's noise figure is flat. It equals the transistors' at 2.4 GHz by
  construction and reads low at 4.2 GHz, where the transistors' noise figure rises.
- The intercept follows from the shape of tanh fitted to the 1 dB compression point, which puts IIP3 about
  9 dB above P1dB. The twotone bench (``signoff sim signoff/lna.toml twotone --corner tt``) runs the same two
  tones on the extracted core and reads them with the same code. On commit b5b8de8 it gives -8.51 dBm at
  tt, -10.12 dBm at ss_hot and -11.98 dBm at ff_highrc_cold, against the model's -8.93, -10.33 and
  -12.22 dBm, so the model reads 0.2 to 0.4 dB low. It has not been run at the other corners.
- Below 0.5 GHz the high-pass poles are extrapolated, and above 6 GHz the poles are not fitted, so the model
  says nothing about stability out of band (K up to 20 GHz stays with the transistors).
- There is no supply, bias, start-up, power or temperature in the model, and no AM-to-PM conversion.

Use
---

``make model`` compiles build/model/lna.osdi and copies the typical corner's card to
build/model/lna_model.spice. A deck loads them like this:

.. code-block:: text

   .include build/model/lna_model.spice
   Nlna rfin rfout 0 lna_fit
   .control
   pre_osdi build/model/lna.osdi
   ...
   .endc

A relative path after pre_osdi is taken from the deck's folder, not from the working folder.
