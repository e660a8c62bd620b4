Crossings
=========

The locked corners leave out some crossings of the specification's ranges. crossings/lna_crossings.toml adds
three of them, and `make crossings` runs the stages, function and sp benches there, outside CI. Every row of
signoff/lna.toml is judged at these corners too. The figures below are from `make crossings` on commit 8424e6f
(2026-12-23); the noise, stability and compression benches were not run there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Rows missed
     - Other figures
   * - ss_lowrc_hot
     - ss, 1.62 V, 85 C, resistors and capacitors low
     - headroom 0.020 V (M2), power 36.4 mW
     - stage-1 current 9.1 mA (6.7 mA at tt), S21 12.03 dB, S11 -6.75 dB, start-up 3.3 us
   * - ff_lowv_hot
     - ff, 1.62 V, 85 C, low
     - S21 9.06 dB, S11 -5.84 dB, function gain 10.89 dB
     - headroom 0.157 V, A1 2.39 at 1 GHz, replica ratios 18.5 and 18.5
   * - ff_highrc_cold
     - ff, 1.98 V, -40 C, high
     - S11 -5.07 dB
     - S21 14.41 dB, M3 replica ratio 22.1

The first is case C2 of the design review: the constant-gm bias raises stage 1's current by 35 % there, and
M2 leaves saturation. The power row is stated at tt only, so 36.4 mW there is no miss of the specification, but
it shows the same rise. All three stay in signoff/pending until the corners are closed.
