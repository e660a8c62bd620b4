Crossings
=========

The locked corners leave out three crossings of the specification's ranges: slow transistors with low
passives at 85 C and 1.62 V (ss_lowrc_hot), fast transistors at 1.62 V and -40 C (ff_lowv_cold), and fast
transistors with high passives at 1.98 V and -40 C (ff_highrc_cold). Every bench was run at each of them with
`make crossings` on commit 84b061e plus the crossing corners (2026-12-24). Each crossing missed a row on the
first design, and each is now mended, so all three are corners of signoff/lna.toml and
signoff/lna_schematic.toml and CI judges every row there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - First design
     - Now
   * - ss_lowrc_hot
     - M2 kept 0.020 V over VDSAT with stage 1 at 9.1 mA (headroom, case C2)
     - headroom 0.251 V, stage 1 at 8.3 mA; S21 14.22 dB, S11 -7.81 dB, P1dB -16.4 dBm, start-up 3.0 us.
       The noise figure misses, 5.76 dB at 4.2 GHz, as at the other hot corners
   * - ff_lowv_cold
     - S21 11.71 dB (R14)
     - S21 14.27 dB, S11 -9.61 dB, NF 4.24 dB, P1dB -15.6 dBm, headroom 0.159 V
   * - ff_highrc_cold
     - S11 -5.07 dB; P1dB -19.1 dBm, the least margin of any corner (R19)
     - S11 -7.18 dB, P1dB -21.5 dBm with 19.7 dB of gain, headroom 0.113 V, NF 3.70 dB. The supply draws
       35.4 mW here; the power row is stated at tt only

The fourth crossing of the first design, fast transistors at 1.62 V and 85 C, is now the locked corner ff_hot.
