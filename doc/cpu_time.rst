Bench CPU time
==============

CPU seconds (user plus system) of each bench at tt on the extracted core, from
`signoff sim signoff/lna.toml BENCH --corner tt` under /usr/bin/time on an 8-core machine, on commit 9920fcd
(2026-12-24), while a CI run shared the machine, so the wall times are long. Each run is one ngspice thread;
signoff runs the runs of a bench side by side, so the wall time can be shorter than the CPU time. The
extracted core makes each run four to five times slower than the schematic did.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s
     - Wall s
     - Points
   * - sp
     - 1 nominal and 30 mismatch samples
     - 50.8
     - 19.4
     - 36 frequencies
   * - sp, nominal alone (--samples 0)
     - 1
     - 9.2
     - 8.6
     - 36 frequencies
   * - noise
     - 1 (two .noise sweeps and an .ac)
     - 8.6
     - 8.8
     - 36 frequencies each
   * - stability
     - 1
     - 7.8
     - 7.4
     - 133 frequencies
   * - stages
     - 1 nominal and 30 mismatch samples (five copies of the core each)
     - 418.2
     - 80.0
     - 133 and 42 frequencies
   * - compression
     - 1
     - 57.4
     - 56.9
     - 22795 time points
   * - function
     - 3 (the row at tt, ramp_us = 1 and ramp_us = 100)
     - 34.0
     - 21.0
     - 2921 (1 us ramp) and 7785 (100 us ramp)

The function bench at ss_cold with ramp_us = 100 (finding R7) took 19.8 CPU seconds for 7785 points. The
schematic configuration's benches take 1 to 2 CPU seconds a run (op with its 30 samples 14.5 s, budget 1.7 s,
midpoint 1.7 s, nfmin 1.7 s, commit 84b061e).

The command benches and the model were timed on commit b5b8de8 with GNU time (user plus system time,
children included), one after the other on an otherwise idle machine unless a line says the runs shared it.
This machine is faster than the one that timed the figures above: the cascade bench at tt, 54.7 CPU seconds
in an earlier timing of the same circuits, took 33.6 here, so those figures may read high against these.

- cascade at tt: 33.6 CPU seconds for one ngspice run with five copies of the core (an .sp and fifteen .noise
  sweeps of 36 frequencies) and the fit; at all eight corners at once, 319 CPU seconds in 53 s of wall time.
- views at tt: 7.6 CPU seconds (a 200-point .sp and seven .noise sweeps on two copies). With the bypass
  view beside it, two decks, `signoff sim signoff/lna.toml views --corner tt` took 13.3 s user in 14.8 s of
  wall time (working tree after commit 3a407ce).
- model at tt: 35.9 CPU seconds (the transistor deck, the fit, the OpenVAF build and the model runs); at the
  seven other corners at once, 38.3 to 41.0 s each.
- twotone, which no row reads: 123.6 CPU seconds at tt; 166.4 s at ss_hot and 165.3 s at ff_highrc_cold,
  those two side by side.
- `make -j5 views`, the views and model benches at each locked corner: 4 min 2 s of CPU in 46 s of wall time.
- `make check`: 33 min 4 s of CPU in 6 min 33 s of wall time.

The mode bench (benches/mode.tcl) was timed at ss_cold on the extracted core before its rows were written,
with a 100 ps step held for 100 ns after each control edge: ngspice took 516 s of wall time for 35709 points
while two whole sign-off runs shared the machine, so the figure reads high (command.log of
`signoff sim signoff/lna.toml mode --corner ss_cold`, working tree after commit 9ad5fe1). On the schematic
the same bench took 16 s at tt. The fine step is now 200 ps for 50 ns, which was not timed again. A stages
run, five copies of the extracted core, takes 4.7 GB and 71 s alone at tt (GNU time), so `make check` runs
four tool runs at a time.

With the bypass mode and long header fingers
--------------------------------------------

The figures above are of the core before the bypass mode. Drawn with the mode, its headers in 5 um fingers
gave 1099 device lines in the flat extraction, and the whole `.ci/run` on commit 0ada0cf did not end within
CI's two hours. With the headers in 20 and 15 um fingers (607 device lines), each bench was timed at tt on
the working tree before commit 5cec658, under GNU time, six benches at a time on the 8-core machine
(`signoff sim signoff/lna.toml BENCH --corner tt`; user seconds, children included, one run per bench unless
the line says more):

- sp 111 (1 nominal and 30 mismatch samples), noise 16, stability 15, bypass 15, mute 13, enable 38 (two
  edges), function 151 (three runs), cascade 133, model 254 (with its staircase at 4 ps), mode 198, stages
  1373 (1 nominal and 30 mismatch samples, five copies of the core each, 2.4 GB at most).
- compression 276 with a 4 ps step limit and bypass_compression 331 with 3 ps. With 8 ps (commit 5cec658),
  at all eight corners, eight runs at a time: compression 105 to 140 s, bypass_compression 112 to 147 s
  (user), with the same P1dB at tt to 0.01 dB.
- the CI's steps on a clean clone of commit 5cec658 with an empty HOME, alone on the machine
  (`make build/layout/lna_core.gds`, `make check` with six tool runs at a time, then `make model`,
  `make -j5 views`, `make test-views` and `make datasheet`): 2296 s of wall time and 9262 CPU seconds. In
  `signoff run signoff/lna.toml` the spec group took 1155 s and the faults 796 s of wall time (its output).
  The whole `.ci/run` on a clean clone of commit a37481d, the same way, took 1608 s of wall time and 6369
  CPU seconds (spec 804 s, faults 571 s).

With the control logic
----------------------

The mode bench co-simulates lna_ctrl (Icarus through d_cosim, clock at 52 MHz in the digital domain) with
the extracted core. ngspice took 53 to 75 s of wall time a corner for 17,686 to 17,818 points, three corners at
a time beside other runs (`signoff sim signoff/lna.toml mode --corner CORNER`, working tree before commit
b609818); at tt alone the whole bench took 69 CPU seconds. The source-driven bench before it took 198 CPU
seconds at tt.

The logic bench (`ctrl`, Icarus, 18 cases at two clocks) takes a few seconds. The flow bench runs the stock
OpenROAD flow on two cores and reads the routed block: 77 s user and 9 s system in 69 s of wall time under
GNU time (`tclsh flow/flow.tcl`, working tree before commit 7bf842c). The stage-1 mismatch samples moved from
the five-copy stages deck (24 CPU s and 2.4 GB a run at ss_hot) to a one-copy deck (10 CPU s and 0.47 GB).

The whole `.ci/run` on a clean clone of commit 48759d0, with shared/ beside it and an empty HOME, alone on the
8-core machine, took 17 min 3 s of wall time and 4018 CPU seconds (3848 user and 170 system, children
included, GNU time). In `signoff run signoff/lna.toml` the spec group took 509 s and the faults, seven of
them, 335 s (its output).

With the two hot crossings as corners (ten in all), the whole `.ci/run` on a clean clone of commit 4b7327b,
run the same way on another 8-core machine, took 33 min 25 s of wall time and 7736 CPU seconds (7465 user and
271 system); the spec group took 950 s and the faults 728 s. That machine is slower: the cascade bench at tt
alone took 82 CPU seconds there (`signoff sim signoff/lna.toml cascade --corner tt` under GNU time), against
33.6 above.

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
