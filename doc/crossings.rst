Crossings
=========

The locked corners leave out five crossings of the specification's ranges that the project runs: slow
transistors with low passives at 85 C and 1.62 V (ss_lowrc_hot), fast transistors at 1.62 V and -40 C
(ff_lowv_cold), fast transistors with high passives at 1.98 V and -40 C (ff_highrc_cold), slow transistors
with high passives at 1.98 V and 85 C (ss_highv_hot), and typical transistors at 1.62 V and 85 C
(tt_lowv_hot). The first three were run with every bench by `make crossings` on commit 84b061e plus the
crossing corners (2026-12-24), the last two by the sp bench on commit dd395cc. Each crossing missed a row,
and each is now mended, so all five are corners of signoff/lna.toml and signoff/lna_schematic.toml and CI
judges every row there.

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
   * - ss_highv_hot
     - S11 -5.52 dB at 4.2 GHz, with the bypass mode drawn (case C7)
     - S11 -6.08 dB with CIN at 9 pF and RF1 at 214 ohm; S21 16.10 dB, P1dB -19.6 dBm, start-up 5.3 us. The
       noise figure misses, 5.22 dB at 4.2 GHz, as at the other hot corners
   * - tt_lowv_hot
     - S11 -5.96 dB at 4.2 GHz, with the bypass mode drawn (case C7)
     - S11 -6.53 dB; S21 13.77 dB, P1dB -17.5 dBm, headroom 0.254 V. The noise figure misses, 5.87 dB

The figures of the last two rows come from the spec check of signoff/lna.toml and the op bench of
signoff/lna_schematic.toml on the working tree after commit dd395cc, the others from the runs on commit
84b061e. The fourth crossing of the first design, fast transistors at 1.62 V and 85 C, is now the locked
corner ff_hot.
