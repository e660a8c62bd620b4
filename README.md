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
