Bench CPU time
==============

CPU seconds (user plus system) of each bench at tt, from `signoff sim signoff/lna.toml BENCH --corner tt` under
/usr/bin/time on an 8-core machine, on commit ea12e9f (2026-12-23). Each bench runs one ngspice thread a run; signoff
runs the runs of a bench side by side, so the wall time can be shorter than the CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - CPU s
     - Wall s
     - Points
   * - sp
     - 1 nominal and 30 mismatch samples
     - 15.6
     - 2.8
     - 36 frequencies
   * - sp, nominal alone (--samples 0)
     - 1
     - 1.9
     - 1.2
     - 36 frequencies
   * - noise
     - 1 (two .noise sweeps and an .ac)
     - 2.0
     - 1.3
     - 36 frequencies each
   * - compression
     - 1
     - 14.3
     - 13.5
     - 22795 time points
   * - stability
     - 1
     - 2.0
     - 1.2
     - 133 frequencies
   * - stages
     - 1 (six-port .sp and an .ac, five copies of the core)
     - 3.5
     - 2.8
     - 133 and 42 frequencies
   * - function
     - 3 (the row at tt, ramp_us = 1 and ramp_us = 100)
     - 10.8
     - 6.1
     - 2919 (1 us ramp) and 7785 (100 us ramp)

The function bench at ss_cold with ramp_us = 100 (finding R7) took 4.8 CPU seconds for 7785 points. A whole
`signoff run signoff/lna.toml`, with the four corners, the mismatch samples and the planted fault, took 22 s of
wall time on the same machine.

Layout checks
=============

CPU seconds (user plus system) of drawing and checking the core, under /usr/bin/time on the same 8-core machine,
on commit 721dad4 (2026-12-24). DRC runs both the kit's KLayout deck and Magic's full rules.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - CPU s
     - Wall s
   * - Drawing
     - `make -B build/layout/lna_core.gds`
     - 3.5
     - 3.5
   * - DRC
     - `signoff run signoff/lna_core.toml --only drc`
     - 36.1
     - 29.1
   * - LVS
     - `signoff run signoff/lna_core.toml --only lvs`
     - 6.7
     - 6.1
   * - Extraction (pex check)
     - `signoff run signoff/lna_core.toml --only pex`
     - 6.1
     - 5.4
   * - Extraction alone
     - `signoff extract signoff/lna_core.toml`
     - 6.2
     - 5.6

A whole `signoff run signoff/lna_core.toml`, with S21 at three corners on the extracted core and the planted
replica fault, took 60.6 CPU seconds and 43 s of wall time.
