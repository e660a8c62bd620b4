# altband-cascode-lna

altband-cascode-lna is a 0.7 to 4.2 GHz low-noise amplifier hard block on SKY130 for a multi-band cellular
and GNSS receiver. The input stage is a cascode with resistive shunt feedback, and an inductor between its
common-source and common-gate devices is sized by L = (C1 + C2)/(w^2 C1 C2) to resonate the midpoint
capacitances near 4 GHz, where they would otherwise shunt signal current and let the common-gate device's
noise reach the output. The output stage is a common-source amplifier with resistive shunt feedback that
drives 50 ohm. A constant-gm beta multiplier with a start-up branch sets every current, and a resistor-fed,
decoupled distribution carries it to the RF gates through replicas of the RF devices. The supply is 1.62 to
1.98 V, the temperature range -40 to 85 C, and there is no trim.

```
            vdd                              vdd
             |                                |
            RD1                              RD2
             |                                |
    +-CF1-RF1+-- s1_out ---- s2_in -CC-+-CF2-RF2+--COUT-- rfout
    |        |                         |        |
    |  vg2 -|| M2                      +----|| M3
    |        |                         |        |
    |       lm_b                      vg3      vss
    |       [LM] inductor_q10, outside the core
    |       lm_a
    |        |
rfin-CIN-+--|| M1
    |        |
   vg1      vss

lna_bias (beta multiplier, start-up) --iref1..3--> lna_bias_dist (replicas, feeds) --vg1 vg2 vg3-->
```

## Results

The table is the sign-off tool's own, written into this file by `tclsh doc/results.tcl` from the run named in
its first line. Every figure in it comes from the schematic (transistors with estimated wire loads); no layout
is drawn yet. Noise figures are small-signal estimates from .noise, with the noise of M1's gate resistance
added from its finger geometry (doc/design_review.rst, case C3).

This is a first cut. The amplifier works at every corner (gain, power, start-up, stability, compression), but
the noise figure is about 1 dB over its limit, S11 misses at the slow corners, and the midpoint inductor gives
no noise benefit in this stage: sized by the formula, it inverts the midpoint current at 4 GHz instead of
peaking it, so the damping resistor across it is 1.5 ohm and the inductor is nearly shorted. The reasons and
the attempts are in doc/failures.rst.

<!-- results: made by doc/results.tcl from the sign-off run; do not edit by hand -->
From `signoff run signoff/lna.toml` on commit c03df04, 2026-12-23 23:52 UTC, verdict OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least from 0.7 to 4.2 GHz, transistors | at least 12 | 13.099 | dB | ss_hot | 13.099 | 13.88 | met on the schematic |
| S21, least from 0.7 to 4.2 GHz, fixed-seed mismatch run at typical, transistors | at least 12 | 13.154 | dB | tt sample 26 | 13.154 | 13.694 | met on the schematic |
| noise figure, greatest from 0.7 to 4.2 GHz, 50 ohm source at 290 K, small-signal estimate from .noise, transistors | at most 4.5 | 6.1616 | dB | ss_hot | 4.666 | 6.1616 | missed on the schematic |
| noise figure at 4.2 GHz less that at 2 GHz, small-signal estimate from .noise, transistors | at most 0.8 | 0.74 | dB | tt | 0.74 | 0.74 | met on the schematic |
| S11, greatest from 0.7 to 4.2 GHz, transistors | at most -6 | -4.4156 | dB | ss_hot | -7.6985 | -4.4156 | missed on the schematic |
| input 1 dB compression at 2.4 GHz, transient, transistors | at least -22 | -18.703 | dBm | ss_cold | -18.703 | -15.713 | met on the schematic |
| Rollett K, least from 10 MHz to 20 GHz, transistors | at least 1 | 11.445 |  | ss_cold | 11.445 | 13.686 | met on the schematic |
| \|delta\|, greatest from 10 MHz to 20 GHz, transistors | at most 1 | 0.99414 |  | ff_cold | 0.98881 | 0.99414 | met on the schematic |
| supply power after start-up, from a transient, transistors | at most 34 | 30.811 | mW | tt | 30.811 | 30.811 | met on the schematic |
| transient gain at 2.4 GHz after power-up, typical, transistors | at least 12 | 15.253 | dB | tt | 15.253 | 15.253 | met on the schematic |
| transient gain at 2.4 GHz after power-up, every corner, transistors | at least 12 | 15.109 | dB | ff_cold | 15.109 | 16.103 | met on the schematic |
| time from the end of the supply ramp until the supply current stays within 2 % of its final value, given only where the amplifier started, transistors | at most 10 | 5.2444 | us | ss_hot ramp_us=1 | 0 | 5.2444 | met on the schematic |
| Rollett K of the input stage alone, least from 10 MHz to 20 GHz, transistors | at least 1 | 1.0041 |  | ss_hot | 1.0041 | 1.0948 | met on the schematic |
| Rollett K of the output stage alone, least from 10 MHz to 20 GHz, transistors | at least 1 | 1.3221 |  | ff_cold | 1.3221 | 1.4288 | met on the schematic |
| cascade noise figure from chain correlation matrices against .noise, greatest difference at 2 and 4.2 GHz | at most 0.3 |  | dB |  |  |  | not measured |
| Verilog-A model's S21 at 2.4 GHz against the transistors, typical | at most 0.5 |  | dB |  |  |  | not measured |
| IIP3 at 2.4 GHz, two-tone on the Verilog-A model | at least -10 |  | dBm |  |  |  | not measured (stretch) |
| noise figure at 4.2 GHz, small-signal estimate from .noise, typical, transistors | at most 3.5 | 5.4265 | dB | tt | 5.4265 | 5.4265 | missed on the schematic (stretch) |
| noise figure at 4.2 GHz with the midpoint inductor shorted, less that as built, transistors | at least 0.1 | -0.0612 | dB | tt | -0.0612 | -0.0612 | missed on the schematic |
| least VDS - VDSAT of M1, M2 and M3 at the operating point, transistors | at least 0.1 | 0.10586 | V | ss_cold | 0.10586 | 0.15846 | met on the schematic |
<!-- end of results -->

Rows that are not met, and parts not built yet, are listed in signoff/pending, which CI prints.

## Use

Set-up and the main job, the whole amplifier at tt, 1.8 V and 27 C:

    make typ

The tests of the measurement code, with the scikit-rf cross-check:

    make test

`make corners CORNER=ss VDD=1.62 TEMP=85` runs the benches at one corner, plain `make corners` at every corner
with the 30-sample mismatch run, and `make check` is what CI runs (the tests, `signoff run signoff/lna.toml`,
then the pending list). `make layout`, `make model` and `make datasheet` are not built yet and say so.

## Tools

- `signoff`, the sign-off command installed on the machine (`signoff help`). Its last line is the verdict, and
  only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45, with the SKY130A PDK under $PDK_ROOT (signoff loads its models).
- tclsh 8.6 with tcllib and tcltest, for the measurement code under measure/ and its tests.
- Python 3 with venv; `make test` installs scikit-rf from PyPI into build/venv for the cross-check.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| rfin | input | RF input, 50 ohm, AC coupled |
| rfout | output | RF output into 50 ohm, AC coupled |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and ground |
| lm_a, lm_b | analog | midpoint inductor ports of lna_core (M1 drain, M2 source), on the core's edge |
| s1_out, s2_in | analog | interstage ports of lna_core, joined in lna |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits |
| benches/ | ngspice testbenches run by signoff |
| measure/ | Tcl measurement code: Touchstone reader, Rollett K and delta, noise figure, compression |
| tests/ | tcltest cases (tests/cases holds inputs the project wrote) and the scikit-rf cross-check |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design failures, bench CPU times |
