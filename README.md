# altband-cascode-lna

altband-cascode-lna is a 0.7 to 4.2 GHz low-noise amplifier hard block on SKY130 for a multi-band cellular
and GNSS receiver. The input stage is a cascode with resistive shunt feedback, and an inductor between its
common-source and common-gate devices is sized by L = (C1 + C2)/(w^2 C1 C2) to resonate the midpoint
capacitances near 4 GHz. The output stage is a common-source amplifier with resistive shunt feedback that
drives 50 ohm. Stage 1's feedback is DC-coupled, so the stage sets its own current through RD1 and is stable
down to DC. A constant-gm beta multiplier with a start-up branch biases the cascode gate, and stage 2's
current comes from a replica of M3 whose drain a small loop holds where M3's sits. The supply is 1.62 to
1.98 V, the temperature range -40 to 85 C, and there is no trim. lna_core, everything but the midpoint
inductor, is drawn in Magic and judged from its extraction.

```
            vdd                              vdd
             |                                |
            RD1                              RD2
             |                                |
    +--RF1---+-- s1_out ---- s2_in -CC-+-CF2-RF2+--COUT-- rfout
    |        |                         |        |
    |  vg2 -|| M2                      +-RS-|| M3
    |        |                         |        |
    |       lm_b                      vg3      vss
    |       [LM] inductor_q10, outside the core
    |       lm_a
    |        |
rfin-CIN-+--|| M1
             |
            vss

lna_bias (beta multiplier, start-up, VGS/R) --iref2, iref3--> lna_bias_dist --vg2 (cascode gate), vg3 (M3 replica loop)-->
```

## Gain-step bypass

When a strong signal arrives, the receiver steps the amplifier out of the path: the amplifier is powered
down and a passive path of three nfet switches joins rfin to rfout. S1 sits against rfin and S2 against
rfout, each with a 20 kohm gate resistor so that its gate follows the channel at RF, and S3 grounds the line
between them in high gain. pfet headers lift RD1 and RD2 off the supply in bypass, so that the powered-down
stages load the ports less, a small nfet then holds M1's gate at vss, and en reaches every branch of the bias.
Mute holds M3's gate at vss with the amplifier running, so that the bypass never closes a loop around a live
amplifier while the mode changes.

| Mode | en | mute | byp | byp_n | Path |
|---|---|---|---|---|---|
| high gain | 1 | 0 | 0 | 1 | amplifier; S1 and S2 open, S3 grounds the line |
| bypass | 0 | 1 | 1 | 0 | S1 and S2 closed, S3 open; bias off, headers open, M1's gate at vss |

The control pins swing from 0 to vdd, because the logic that drives them runs from the amplifier's own
supply, and every testbench drives them so.

## Mode control logic

lna_ctrl (rtl/lna_ctrl.sv) takes the receiver's gain-step request and sequences the control pins so that the
bypass is never closed around an unmuted amplifier and the signal path is never left open. It is
synthesisable SystemVerilog for the sky130hd cells, put through the stock OpenROAD flow by flow/flow.tcl.

| Port | Direction | Meaning |
|---|---|---|
| clk | input | reference clock, 19.2 to 52 MHz |
| rst_n | input | asynchronous reset, released through a two-flop synchroniser; held low while the supply ramps |
| gain_step | input | 1 requests bypass; asynchronous, through a two-flop synchroniser |
| settle[9:0] | input | start-up wait in clock cycles (208 gives 4 us at 52 MHz) |
| en, mute, byp, byp_n | output | to lna, straight from flip-flops |
| ready | output | the control sequence has ended; after a change to high gain stage 2 goes on settling (see the datasheet) |

Each step takes one clock cycle. To bypass, mute rises, then byp and byp_n switch, then en falls and ready
rises. To high gain, en rises with mute still high, the start-up wait of settle + 1 cycles passes, byp and
byp_n switch back, then mute falls, and ready rises nine cycles later. Reset gives the muted bypass state and
then runs the sequence to high gain. A request is taken only in a settled mode, so one that changes during a
sequence is taken when the sequence ends. After mute falls, stage 2 takes up to 6.17 us until the supply
current stays within 2 % of its final value (ss_cold, from the mute edge and the settled time that the mode
bench measures, in the run that the results tables name), which the 12 us deadline of the high-gain change
covers.

The logic's testbench (benches/lna_ctrl_tb.sv, run by the ctrl bench) checks every output on every cycle
against an event-level reference and checks the forbidden combinations on every output change, over reset,
both sequences, requests that change mid-sequence, pulses shorter than a cycle, settle at 0 and 1023, at
19.2 and 52 MHz. The flow bench reports setup slack at the slow corner (ss, 1.60 V, 100 C) with a 5 % derate,
hold slack at the fast corner (ff, 1.95 V, -40 C) and the routed block's DRC, antenna and routing
violations. The mode bench co-simulates lna_ctrl in Icarus, through ngspice's d_cosim, with the extracted
core: the logic's outputs reach the pins through the kit's buf_2 on vdd, rst_n is held low while the supply
ramps, and gain_step is raised and lowered. The planted logic fault, which releases mute a cycle before the
bypass opens, is caught by the testbench.

Everything the bypass adds at rfin in high gain, S1's off capacitance with its wiring, is held to 30 fF,
because S11 at ss_cold had no more margin than that (finding R28). S1 is therefore 28 um wide, about 25 fF
drawn. On the extracted core the bypass misses its S21 and S11 rows at every corner: S1's channel and the
powered-down amplifier's loading at both ports (M1's gate and the MIM plates, which CIN and COUT tie to the
ports) cost about 4 dB already at 0.7 GHz at tt, and both rows are recorded as out of reach
(doc/failures.rst, "Bypass loss on the extracted core", and doc/attempts/bypass_*). The bypass rows and
their figures are in the results tables below and in doc/datasheet.md.

## Results

The tables are the sign-off tool's own, written into this file by `tclsh doc/results.tcl` from the runs named
in their first lines. signoff/lna.toml simulates lna_core from its C-only extraction, with the midpoint
inductor and the interstage estimate of the level above around it, so its figures are extracted ones, while
the schematic's figures say "on the schematic".
signoff/lna_schematic.toml holds the figures that need the schematic's devices (headroom, the replica, the
noise budget, the midpoint current), and signoff/lna_core.toml the drawn core's DRC, LVS and one row. Noise
figures are small-signal estimates from .noise, with the noise of M1's gate resistance added from its finger
geometry (doc/design_review.rst, case C3).

The figures in this section come from the run that the tables below name (commit 4b7327b). The amplifier works
at every corner and crossing on the extracted core: start-up, stability of the whole and of each stage (also
on the mismatch samples), compression, power and the transient gain. Three rows of the specification are still
missed, each recorded as out of reach. The noise figure at 4.2 GHz is 4.75 dB at tt and 5.2 to 6.6 dB at the
hot corners against 4.5 dB, and is met only at the cold ones (4.42 dB at ff_lowv_cold); doc/noise.rst gives
the budget at every corner and why the floor sits where it does at 85 C. S11 misses at ss_hot alone (-4.88
dB), where stage 1's DC-coupled loop runs at 6.4 mA from 1.62 V. Where it is met, the least margin is at slow
devices, 1.98 V and 85 C (-6.08 dB). S21 misses at ff_hot (10.37 dB), where the fast devices lose output
resistance at low VDS. Guard rows hold each of these rows at the corners where it is met. The midpoint
inductor is 6.81 nH, within 2 % of the value that the formula gives from the extracted capacitances (row
lm_sizing), but it cannot lower the noise figure in this stage: M2's source sits near 1/gm2, so the inductor
resonates with C1 alone and turns the midpoint current, and the damping that stage 1 needs shorts it. Its cost
against a short is 0.04 dB (doc/noise.rst). The attempts behind each miss are in doc/failures.rst and
doc/attempts/, and the layout in doc/layout.rst.

The noise figure of the two stages cascaded from their own fitted noise parameters agrees with .noise on the
whole amplifier within 0.005 dB at every corner (doc/cascade.rst), and the Verilog-A model, fitted at each
corner, follows the extracted core's S21 at 2.4 GHz within 0.11 dB at tt and its bypass S21 within 0.03 dB;
its two-tone IIP3 at tt is -8.7 dBm (doc/model.rst). In bypass, S21 reads -8.01 to -5.54 dB and S11 -6.96 dB
at worst, both out of reach in this topology. lna_ctrl meets its testbench, its slack at both corners and
its routing checks, and every mode change is met at every corner with the logic co-simulated.
doc/datasheet.md is the datasheet, generated from the same runs.

<!-- results: made by doc/results.tcl from the sign-off runs; do not edit by hand -->
### signoff/lna.toml, every row of the specification, on the extracted core

From `signoff run signoff/lna.toml` on commit 4b7327b, 2026-12-25 11:00 UTC, verdict OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least from 0.7 to 4.2 GHz, transistors | at least 12 | 10.37 | dB | ff_hot | 10.37 | 17.154 | missed |
| S21, least from 0.7 to 4.2 GHz, fixed-seed mismatch run at typical, transistors | at least 12 | 15.362 | dB | tt sample 21 | 15.362 | 15.761 | met |
| noise figure, greatest from 0.7 to 4.2 GHz, 50 ohm source at 290 K, small-signal estimate from .noise, transistors | at most 4.5 | 6.5626 | dB | ff_hot | 3.788 | 6.5626 | missed |
| noise figure at 4.2 GHz less that at 2 GHz, small-signal estimate from .noise, transistors | at most 0.8 | 0.5519 | dB | tt | 0.5519 | 0.5519 | met |
| S11, greatest from 0.7 to 4.2 GHz, transistors | at most -6 | -4.8774 | dB | ss_hot | -10.072 | -4.8774 | missed |
| input 1 dB compression at 2.4 GHz, transient, transistors | at least -22 | -20.712 | dBm | ff_highrc_cold | -20.712 | -12.857 | met |
| Rollett K, least from 10 MHz to 20 GHz, transistors | at least 1 | 6.3422 |  | ss_highv_hot | 6.3422 | 15.294 | met |
| \|delta\|, greatest from 10 MHz to 20 GHz, transistors | at most 1 | 0.99825 |  | ff_cold | 0.99547 | 0.99825 | met |
| supply power after start-up, from a transient, transistors | at most 34 | 33.491 | mW | tt | 33.491 | 33.491 | met |
| transient gain at 2.4 GHz after power-up, typical, transistors | at least 12 | 17.129 | dB | tt | 17.129 | 17.129 | met |
| transient gain at 2.4 GHz after power-up, every corner, transistors | at least 12 | 12.075 | dB | ff_hot | 12.075 | 19.011 | met |
| time from the end of the supply ramp until the supply current stays within 2 % of its final value, given only where the amplifier started, transistors | at most 10 | 6.5238 | us | ss_cold ramp_us=1 | 0 | 6.5238 | met |
| Rollett K of the input stage alone, least from 10 MHz to 20 GHz, transistors | at least 1 | 1.3161 |  | ss_highv_hot | 1.3161 | 1.552 | met |
| Rollett K of the output stage alone, least from 10 MHz to 20 GHz, transistors | at least 1 | 1.0937 |  | ff_highrc_cold | 1.0937 | 1.6244 | met |
| cascade noise figure from chain correlation matrices against .noise, greatest difference at 2 and 4.2 GHz | at most 0.3 | 0.004882 | dB | tt_lowv_hot | 3.7e-05 | 0.004882 | met |
| Verilog-A model's S21 at 2.4 GHz against the transistors, typical | at most 0.5 | 0.1086 | dB | tt | 0.1086 | 0.1086 | met |
| IIP3 at 2.4 GHz, two-tone on the Verilog-A model | at least -10 | -8.708 | dBm | tt | -8.708 | -8.708 | met (stretch) |
| noise figure at 4.2 GHz, small-signal estimate from .noise, typical, transistors | at most 3.5 | 4.7489 | dB | tt | 4.7489 | 4.7489 | missed (stretch) |
| noise figure at 4.2 GHz with the midpoint inductor shorted, less that as built, transistors | at least 0.1 | -0.0397 | dB | tt | -0.0397 | -0.0397 | missed |
| midpoint inductor over the value of L = (C1 + C2)/(w^2 C1 C2) at 4 GHz, transistors | at least 0.95, at most 1.05 | 1.0155 |  | tt | 1.0155 | 1.0155 | met |
| S11, greatest from 0.7 to 4.2 GHz, fixed-seed mismatch run at typical, transistors | at most -6 | -8.0369 | dB | tt sample 20 | -9.2612 | -8.0369 | met |
| Rollett K of the input stage alone, least from 10 MHz to 20 GHz, fixed-seed mismatch run at ss_hot, transistors | at least 1 | 1.3764 |  | ss_hot sample 18 | 1.3764 | 1.3915 | met |
| Verilog-A model's own S21 at 2.4 GHz, fitted at each corner to the extracted transistors | at least 12 | 12.265 | dB | ff_hot | 12.265 | 19.172 | met |
| Verilog-A model's S21 in bypass at 2.4 GHz against the transistors in bypass, typical | at most 0.5 | 0.0235 | dB | tt | 0.0235 | 0.0235 | met |
| S21, least from 0.7 to 4.2 GHz, at the corners where s21 is met, transistors | at least 12 | 13.414 | dB | ff_lowv_cold | 13.414 | 17.154 | met |
| noise figure, greatest from 0.7 to 4.2 GHz, at the corners where nf is met, small-signal estimate from .noise, transistors | at most 4.5 | 4.4245 | dB | ff_lowv_cold | 3.788 | 4.4245 | met |
| S11, greatest from 0.7 to 4.2 GHz, at the corners where s11 is met, transistors | at most -6 | -6.08 | dB | ss_highv_hot | -10.072 | -6.08 | met |
| S21 in bypass, least from 0.7 to 4.2 GHz, transistors | at least -4 | -8.0121 | dB | ss_lowrc_hot | -8.0121 | -5.5437 | missed |
| S21 in bypass, least from 0.7 to 4.2 GHz, aim, transistors | at least -3 | -8.0121 | dB | ss_lowrc_hot | -8.0121 | -5.5437 | missed (stretch) |
| S21 in bypass, least from 0.7 to 4.2 GHz, against its recorded floor, transistors | at least -8.5 | -8.0121 | dB | ss_lowrc_hot | -8.0121 | -5.5437 | met |
| S11 in bypass, greatest from 0.7 to 4.2 GHz, transistors | at most -8 | -6.9567 | dB | ff_highrc_cold | -7.2504 | -6.9567 | missed |
| S11 in bypass, greatest from 0.7 to 4.2 GHz, aim, transistors | at most -10 | -6.9567 | dB | ff_highrc_cold | -7.2504 | -6.9567 | missed (stretch) |
| input 1 dB compression in bypass at 2.4 GHz, transient, transistors | at least 0 | 9.091 | dBm | ss_hot | 9.091 | 12.672 | met |
| supply current in bypass, from the mode-change transient after the amplifier has run, lna_ctrl co-simulated with the transistors | at most 0.1 | 0.0351 | mA | ff_hot | 5e-05 | 0.0351 | met |
| S21 with mute asserted and the amplifier running, greatest from 0.7 to 4.2 GHz, transistors | at most -12 | -18.506 | dB | ss_highv_hot | -24.128 | -18.506 | met |
| time from the end of the en edge until the supply current stays within 2 % of its final value, given only where the amplifier started, transistors | at most 10 | 6.5141 | us | ss_cold en_edge_ns=1 | 2.0447 | 6.5141 | met |
| time from the request to bypass until the supply current stays below 0.1 mA, lna_ctrl co-simulated with the transistors | at most 1 | 0.8331 | us | ff_hot | 0.4151 | 0.8331 | met |
| time from the request to high gain (or from reset) until the supply current stays within 2 % of its final value, greater of the two, lna_ctrl co-simulated with the transistors | at most 12 | 10.252 | us | ss_cold | 7.184 | 10.252 | met |
| gain at 2.4 GHz at each mode's deadline against the same mode settled, greatest difference, lna_ctrl co-simulated with the transistors | at most 0.5 | 0.0248 | dB | ss_highv_hot | 0.0022 | 0.0248 | met |
| peak to peak at rfin with no tone, from reset through both changes, lna_ctrl co-simulated with the transistors | at most 100 | 62.983 | mV | ff_highrc_cold | 22.625 | 62.983 | met |
| failed checks of lna_ctrl against the testbench's reference and forbidden states, every case at 19.2 and 52 MHz, RTL | at most 0 | 0 |  | tt | 0 | 0 | met |
| mode control logic, worst setup slack at 52 MHz, ss 1.60 V 100 C, 5 % derate, routed with max RC | at least 0 | 11.959 | ns | tt | 11.959 | 11.959 | met |
| mode control logic, worst hold slack, ff 1.95 V -40 C, 5 % derate, routed with min RC | at least 0 | 0.202 | ns | tt | 0.202 | 0.202 | met |
| mode control logic, detailed-route DRC, antenna and unrouted-net violations of the routed block | at most 0 | 0 |  | tt | 0 | 0 | met |

### signoff/lna_schematic.toml, figures that need the schematic's devices

From `signoff run signoff/lna_schematic.toml` on commit 4b7327b, 2026-12-25 11:13 UTC, verdict PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least VDS - VDSAT of M1, M2 and M3 at the operating point, schematic | at least 0.1 | 0.1135 | V | ff_highrc_cold | 0.1135 | 0.25455 | met on the schematic |
| M3's current over its replica's, 20 by design, schematic | at least 19.6, at most 20.4 | 20.234 |  | ss_cold | 19.793 | 20.234 | met on the schematic |
| sigma over mean of M3's current over its replica's on the fixed-seed mismatch run at typical, schematic | at most 0.03 | 0.023257 |  | tt, sigma/mean of 30 samples | 0.023257 | 0.023257 | met on the schematic |
| shares of the noise budget against F - 1 from .noise, greatest difference at 2 and 4.2 GHz, schematic | at most 1 | 0 | % | tt | 0 | 0 | met on the schematic |
| phase of the midpoint current transfer at 4.2 GHz against 0.1 GHz, schematic | at least -45, at most 45 | -9.5162 | deg | ss_hot | -9.5162 | -4.7698 | met on the schematic |
| phase margin of M3's replica loop, broken for AC at the replica's gate, schematic | at least 60 | 68.95 | deg | ss_cold | 68.95 | 104.92 | met on the schematic |

### signoff/lna_core.toml, the drawn core alone: DRC, LVS and one row

From `signoff run signoff/lna_core.toml` on commit 4b7327b, 2026-12-25 11:12 UTC, verdict PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 of the amplifier around the extracted core, least from 0.7 to 4.2 GHz | at least 12 | 14.099 | dB | ss_hot | 14.099 | 15.905 | met |
<!-- end of results -->

Rows that are not met, and parts not built yet, are listed in signoff/pending, which CI prints.

## Use

Set-up and the main job, the whole amplifier at tt, 1.8 V and 27 C, on the extracted core (the core is drawn
first if build/ has no GDS):

    make typ

`make corners CORNER=ss VDD=1.62 TEMP=85` runs the benches at one corner, plain `make corners` at every corner
and crossing with the mismatch runs, and `make crossings` at the five crossings alone. `make layout` draws
lna_core and runs its DRC, LVS and extraction (signoff/lna_core.toml). `make test` runs the tests of the
measurement code with the scikit-rf cross-check. `make check` is the test command: the tests, then
`signoff run` on every configuration in signoff/, then the pending list. CI (.ci/run) runs it and then
`make model`, `make -j5 views`, `make test-views` and `make datasheet`, so a broken model, view or datasheet
generator fails CI too.

`make flow` runs lna_ctrl through the stock flow into build/flow, prints its slack and violations, and
draws the routed block into doc/lna_ctrl.png.

`make model` compiles the Verilog-A model with OpenVAF into build/model/lna.osdi and fits its typical card,
build/model/lna_model.spice, to the extracted core's own runs at tt (doc/model.rst shows how a deck loads
them). `make views` writes the views that a user of the block takes away, into build/views: for each locked
corner Touchstone files lna_CORNER.s2p and lna_CORNER_bypass.s2p from the extracted core (0.1 to 20 GHz,
with the amplifier's four noise parameters from 0.7 to 4.2 GHz in their noise sections, M1's gate resistance
included in high gain) and the model card lna_CORNER_model.spice for both modes fitted at that corner, beside
lna.osdi. `make test-views` reads them back in Tcl and in scikit-rf, and loads each card
with the compiled model to compare its S21 at 2.4 GHz with the Touchstone file's. `make datasheet`
writes doc/datasheet.md and its plots from the last `signoff run` under build/signoff, so it comes after
`make check`.

A bench can be run alone, for example `signoff sim signoff/lna.toml noise --corner tt` or
`signoff sim signoff/lna_schematic.toml budget --corner ss_hot`; `--schematic` simulates the schematic in
place of the extraction. The nfmin bench of signoff/lna_schematic.toml is a design study with no row, run only
by name, and so are the views bench and the twotone bench of signoff/lna.toml (two tones on the transistors,
about four CPU minutes a corner, which holds the model's intercept against the circuit's).

## Model

model/lna.va is a behavioural two-port (rfin, rfout, vss) for system simulation and for records too long to
run on the transistors. It holds the amplifier's input and output admittances, a forward transadmittance with
a double high-pass corner and a pole pair above the band, a reverse feedthrough, a tanh limit ahead of the
forward path, and white input noise as a correlated voltage and current. Its parameters are never typed in:
the model bench fits them at each corner to sp, .noise and compression runs of the extracted core, and
checks the model against the same transistors (row model at tt, and the project row model_s21, which holds
the model's own S21 at 2.4 GHz to 12 dB at every corner, so that the planted stage-2 feedback fault shows in
the model too). In bypass (the instance parameter bypass=1) it is a passive pi network fitted from 0.7 to
4.2 GHz to the transistors' bypass run, with its resistors' thermal noise (project row model_bypass at tt).

The model covers small-signal behaviour from 0.5 to 6 GHz, compression at 2.4 GHz and the noise at 2.4 GHz.
It does not cover the noise figure's rise with frequency (its noise is white, so it reads low at 4.2 GHz),
out-of-band stability (below 0.5 GHz it is extrapolated and above 6 GHz not fitted, so K up to 20 GHz stays
with the transistors), the supply, bias, start-up, power and temperature, or AM-to-PM conversion. Its IIP3
follows from the tanh shape fitted to the 1 dB compression point; the twotone bench gives the transistors'
own intercept for comparison. doc/model.rst has the equations, the fit and the figures at every corner.

## Tools

- `signoff`, the sign-off command installed on the machine (`signoff help`). Its last line is the verdict, and
  only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45, with the SKY130A PDK under $PDK_ROOT (signoff loads its models).
- Magic 8.3 with the kit's magicrc, netgen and KLayout, which signoff drives for DRC, LVS and extraction;
  $PYTHON_EXE's klayout module draws doc/layout.png (`$PYTHON_EXE doc/layout_png.py`).
- tclsh 8.6 with tcllib and tcltest, for the measurement code under measure/ and its tests.
- OpenVAF, which compiles model/lna.va for ngspice's OSDI interface.
- Icarus Verilog (iverilog and vvp, with ngspice's ivlng library for d_cosim) for the logic's testbench and
  the co-simulated mode bench, and OpenROAD with Yosys and the stock OpenROAD-flow-scripts under $FLOW_HOME
  for the logic's flow.
- gnuplot (Debian's gnuplot-nox, with the pngcairo terminal) for the datasheet's plots.
- Python 3 with venv; `make test` installs scikit-rf from PyPI into build/venv for the cross-check.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| rfin | input | RF input, 50 ohm, AC coupled |
| rfout | output | RF output into 50 ohm, AC coupled |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and ground |
| en | input | 1 enables the amplifier, 0 powers every branch down; logic levels, 0 to vdd |
| mute | input | 1 holds stage 2's gate at vss with the amplifier running; logic levels |
| byp, byp_n | input | 1 and 0 close the bypass path; logic levels, always complementary |
| lm_a, lm_b | analog | midpoint inductor ports of lna_core (M1 drain, M2 source), on the core's edge |
| s1_out, s2_in | analog | interstage ports of lna_core, joined in lna |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits |
| layout/ | the Magic script that draws lna_core from the kit's device generators |
| benches/ | ngspice testbenches run by signoff |
| model/ | the Verilog-A model of the amplifier |
| rtl/ | lna_ctrl, the mode control logic |
| flow/ | the logic's stock-flow configuration and the script that runs it |
| measure/ | Tcl measurement code: Touchstone and raw-file readers and writer, Rollett K and delta, noise figure and budget, noise-parameter fit and chain-matrix cascade, compression, the model fit, loop phase margin |
| tests/ | tcltest cases (tests/cases holds inputs the project wrote), the views' own test, the scikit-rf cross-check and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet (generated) with its generator and plots, noise figure, cascade check, model, design review table, design failures, crossings, CPU times, the layout picture |
