Design review
=============

The plan was read against the specification for faults that a worked case can show (findings R1 to R10), a
second reading added three cases (C1 to C3), a review of the first design added R11 to R17 and a review of the
revised plan R18 to R22. C4 was found while the cascade check was built, and a review of the drawn design and of
the plan for the bypass mode added R23 to R32. A review of the bypass as built added R33 to R41, of which R34,
R39 and R40 are mended along with the control logic, and C6 was met while the logic was co-simulated. The table
gives each failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Figures of signoff/lna.toml are from the extracted core and the rest from the schematic, on commit 84b061e or
later; "sp tt" means `signoff sim signoff/lna.toml sp --corner tt`, "op" the bench of that name in
signoff/lna_schematic.toml, and "scratch copy" a copy of the project changed for one run and not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - The midpoint inductor resonates with C1 alone, because M2's source sits near 1/gm2; inside the RF1 loop
       the lagging current transfer turns the feedback regenerative.
     - serious
     - LM keeps the formula's value (6.81 nH from C1 = 629 fF and C2 = 369 fF of the extracted core, stages
       tt). A 1.5 ohm res_generic_po across lm_a and lm_b in lna_core damps it. Undamped, alpha reads 0.49 at
       -97 degrees at 4.2 GHz and K of stage 1 falls to 0.63 at 2.7 GHz (scratch copy, tt).
     - midpoint at every corner (row alpha_phase: -7.1 degrees at 4.2 GHz at tt, -9.5 at ss_hot); stages at
       every corner (stage1_k, 1.357 least at ss_cold, and k1_lm_short_min)
   * - R2
     - The stage-1 gain budget broke the shunt-feedback identity A1 = RF1/RS - 1.
     - serious
     - Budgets redone from Rin = (RF + RL)/(1 + gm RL) and A = (gm RF - 1) RL/(RF + RL). A1 Rin equals RF1
       only where gm1 RL1 is much greater than 1.
     - op tt: A1 4.56 at 1 GHz, Rin 42.0 ohm, A1 Rin 191.4 ohm against RF1 = 223 ohm
   * - R3
     - No interstage DC block: M3's gate sat at M2's drain and drew several times its current.
     - serious
     - CC is inside lna_stage2 with the vg3 feed on the gate side; the stage benches terminate s1_out through
       DC blocks of their own.
     - op tt: M3's gate 0.8928 V against vg3 0.8928 V, supply 18.71 mA; cascade at every corner (each
       stage alone behind its own DC block, row cascade)
   * - R4
     - Stage-1 headroom ignored how constant gm moves the current.
     - serious
     - Stage 1 now sets its own current through its DC-coupled feedback (R18), 6.3 mA at ss_cold to 12.5 mA at
       ff_cold, and the cascode gate comes from a constant-gm current through res_high_po. The row headroom
       (least VDS - VDSAT of M1, M2 and M3, at least 0.1 V) runs at every corner and crossing.
     - op at every corner and crossing (headroom: 0.113 V least, ff_highrc_cold; 0.251 V at ss_lowrc_hot)
   * - R5
     - Compression had no margin at ss_cold.
     - serious
     - Stage 2's current is set by a loop that holds RD2's drop to a multiple of a VGS/R reference, 7.5 mA at
       ss_hot to 10.6 mA at ff_cold against 8.9 mA at tt (op).
     - compression at every corner and crossing on the extracted core (p1db: -19.66 dBm at ss_cold, -21.18 dBm
       at ff_highrc_cold)
   * - R6
     - The start-up row could pass a stuck core.
     - serious
     - start_us counts from the end of the ramp and is printed only where the final supply current is at least
       8.75 mA. Stage 2's replica loop could charge M3's gate with the core off, so an nfet keyed on the
       cascode-gate reference holds g3 low until the core runs.
     - the planted fault startup_removed, which removes XST and fails spec:startup
   * - R7
     - The function transient would not fit in CI.
     - serious
     - The ramp runs with a 20 ns step and no tone; the tone is a repeated 16-point cycle whose breakpoints
       hold the step fine only inside its window.
     - function ss_cold with ramp_us = 100 (doc/cpu_time.rst)
   * - R8
     - The planted midpoint fault could not fail nf_slope.
     - serious
     - The patched copy (LM 1.46 nH by 1/(w^2 (C1 + C2)), from the capacitances of that commit) was run once
       at tt, ff_cold and ss_hot on commit 5bb113a: no row moved (tt: NF at 4.2 GHz 4.643 against 4.648 dB,
       S11 -7.485 against -7.480 dB, K of stage 1 1.345 against 1.346), because the damping that stage 1 needs
       shorts LM at any value. The project row lm_sizing holds LM within 5 % of the formula from the operating
       point's C1 and C2, and the fault is written against it.
     - the planted fault midpoint_parallel_formula (fails spec:lm_sizing)
   * - R9
     - The replicas did not copy the RF devices' drain voltages.
     - minor at tt
     - M1 has no replica now: its current comes from its own DC loop (R18). M3's replica drain hangs from vdd
       on 20 RD2, so it follows M3's drain at any corner and supply, held by a loop (R21).
     - op at every corner: M3's replica VDS within 3 mV of M3's (0.9307 V against 0.9291 V at tt)
   * - R10
     - A noisy load in .noise adds 0.1 to 0.2 dB; CIN's bottom plate loads the input.
     - minor
     - The load is noiseless (noisy=0). The source resistor is noiseless too and its 290 K noise is added in
       the post, because ngspice takes temp= on a resistor as a rise above the circuit temperature. CIN's
       bottom plates are on rfin and counted in its 110 fF estimate.
     - tests noise-attenuator (3.000 dB at 290 K) and noise-attenuator-hot (1 + (L - 1) T/T0 at 85 C);
       cascade at every corner, whose .noise runs have noiseless loads (row cascade, 6.8e-5 dB greatest)
   * - R11
     - RSH loads s1_out in the band through CF1, costing 1.5 dB of S21 and 0.25 dB of NF.
     - serious
     - RSH, CB1 and CF1 are gone; the feedback is DC-coupled, so nothing shunts s1_out in the band. S21 at tt
       is 15.86 dB and NF 4.66 dB at 4.2 GHz on the extracted core, against 13.88 and 5.43 dB on the first
       design's schematic.
     - sp and noise at every corner; stages at every corner
   * - R12
     - S11 at tt missed on 6 of 30 mismatch samples and lay near the limit.
     - serious
     - S11 at tt is -8.25 dB nominal on the extracted core. The project row s11_mismatch holds S11 on the 30
       samples. S11 at ss_hot still misses (-4.75 dB) and stays pending.
     - sp tt with 30 samples on the extracted core (s11_mismatch: -7.42 dB worst)
   * - R13
     - K of stage 1 alone rested on a balance of RSH against the feedback: 1.004 at ss_hot and below 1 on 10
       of 30 samples.
     - serious
     - As R11: the DC-coupled feedback keeps K of stage 1 alone at 1.35 or more at every corner. The project
       row stage1_k_mismatch holds it on 30 samples at ss_hot.
     - stages ss_hot with 30 samples on the extracted core (stage1_k_mismatch: 1.368 least)
   * - R14
     - S21 fell below 12 dB at the fast corners with a 1.62 V supply.
     - serious
     - ff_hot is a locked corner and ff, 1.62 V, -40 C a corner of the project's configurations. S21 there is
       10.86 dB (ff_hot) and 14.02 dB (ff_lowv_cold) on the extracted core; the transient gain at ff_hot is
       12.52 dB. Four attempts are in doc/failures.rst, and S21 at ff_hot stays pending.
     - every bench at ff_hot and ff_lowv_cold
   * - R15
     - The replicas missed 1:20 by up to 8 %.
     - serious
     - M3's replica is one two-finger device whose drain follows M3's (R9, R21); it holds 19.75 to 20.20 at
       every corner and crossing. Over the 30 tt samples its sigma is 2.2 % of the mean, which spreads the
       supply by 0.29 mA sigma. M1 has no replica (R18).
     - op at every corner (replica3_ratio) and at tt with 30 samples (replica3_spread)
   * - R16
     - The noise-figure row cannot be met at 85 C with this topology.
     - serious
     - The design goes to its least noise figure within the power and compression budgets: 4.66 dB at tt, 5.85
       dB at ss_hot and 6.41 dB at ff_hot on the extracted core, met at ss_cold (4.08 dB) and ff_cold (3.85
       dB). The noise budget prints at every corner, and doc/noise.rst gives M1's NFmin (0.23 dB at 4.2 GHz at
       tt) and what sets the floor. Three attempts are in doc/failures.rst.
     - budget at every corner (budget_sum); noise at every corner
   * - R17
     - The midpoint inductor cannot lower the noise figure here.
     - serious
     - LM keeps the formula's value and the least damping that holds stage 1 stable. M2's share of F - 1 at
       4.2 GHz is 0.06 at tt, so even a perfect midpoint could save about 0.1 dB. lm_benefit reads -0.040 dB
       on the extracted core and stays pending; doc/noise.rst gives alpha against frequency.
     - noise tt (lm_benefit); midpoint at every corner
   * - R18
     - A DC-coupled stage-1 feedback lets the supply set M1's current.
     - serious
     - DC coupling was chosen, because every AC-coupled way that held K cost S11 or S21 in the band
       (doc/failures.rst). Stage 1's current runs from 6.3 mA (ss_cold) to 12.5 mA (ff_cold); M2 is sized, and
       the cascode gate trimmed, so that M1 keeps 0.113 V at the worst crossing. The M1 replica and its feed
       are gone.
     - stages at every corner and on 30 samples at ss_hot; op headroom at every corner and crossing
   * - R19
     - Compression has less margin than planned, and CI never ran the tightest crossing.
     - serious
     - Stage 2 stays near 8.9 mA at tt; stage 1 took the power room (8.9 mA against 6.7 mA), and the gain
       recovered from R11 went into RF1 rather than S21 where S11 allowed. ff_highrc_cold is a corner of
       signoff/lna.toml.
     - compression at ff_highrc_cold in CI (-21.18 dBm, extracted); function tt (33.67 mW)
   * - R20
     - A 1:20 replica at 0.15 um cannot hold 2 % on every sample.
     - serious
     - The spread is stated as a sigma: 2.2 % for M3's replica on the 30 tt samples, held by the project row
       replica3_spread at 3 %. The S21 and S11 sample rows carry its effect.
     - op tt with 30 samples (replica3_spread); sp tt with 30 samples
   * - R21
     - A replica-drain servo cannot sense the RF drains with an nfet pair at 1.62 V.
     - serious
     - M3's replica drain hangs from vdd on 20 RD2, and the loop compares a tap one segment above the
       replica's drain with a tap on a matched reference resistor, so the nfet pair's inputs sit a fifth of
       the drop above the drains, where the pair still has room at 1.62 V. Opened for AC at the replica's
       gate inside the whole amplifier, the loop has 49.7 to 55.2 dB of gain at 1 Hz and 78.2 to 96.7 degrees
       of phase margin at 28.5 to 51.1 MHz over the corners and crossings (replica_loop, `make check` on
       commit b5b8de8).
     - replica_loop at every corner (row replica_loop_pm, at least 60 degrees, least 78.2 at ss_cold); tests
       loop-*; function at every corner with ramp_us = 100 (startup)
   * - R22
     - Once lna_core has its layout key, a bench that probes a device stops with "no such device".
     - serious
     - The benches of signoff/lna.toml probe ports and nets only, and the damping resistor is read only by the
       schematic's midpoint bench. Headroom, the replica ratio, the noise budget and alpha come from benches
       run on the schematic under signoff/lna_schematic.toml, whose rows say that they are schematic figures.
     - every bench of signoff/lna.toml in CI, on the extracted core
   * - R23
     - nf, s11 and s21 miss after three or more recorded attempts each, for a shared cause: the DC-coupled
       stage 1 has only VGS1 of headroom at 1.62 V.
     - serious
     - The lock carries out_of_reach on each row, naming one record a file (doc/attempts/nf_*.rst,
       s11_*.rst, s21_*.rst); lm_benefit has the same in signoff/lna.toml. The rows stay printed as unmet.
     - signoff run of signoff/lna.toml: the four rows read "recorded as out of reach"
   * - R24
     - The stage-2 feedback fault named spec:s21, which misses at ff_hot on the clean design.
     - minor
     - The patched copy of commit 6db804d was run once at every corner and crossing (stages, stability and
       function, extracted): K of stage 2 alone fell to 0.79 to 0.94 at 10 MHz at every corner (1.09 least
       clean), and the transient gain to 10.09 dB at ff_hot. The fault now names spec:stage2_k, and the model
       row model_s21 still catches it through the model.
     - faults check of signoff/lna.toml (stage2_feedback_quarter, stage2_feedback_quarter_model)
   * - R25
     - lna_bias_dist named its gate feeds XRF2 and XRF3, like stage 2's feedback resistor.
     - minor
     - They are XFEED2 and XFEED3, in the schematic and in the drawing.
     - lvs of lna_core
   * - R26
     - With lna_bias alone disabled, the replica loop's mirror passes 0.23 to 0.65 mA into the hold-off.
     - serious
     - en opens a series pfet (XL3_S) above the mirror and a 1:20 header copy above both replica strings,
       and small nfets hold the strings, the mirror's supply and p3 at vss. The bypass current is leakage:
       0.3 uA at tt and 31 uA at ff_hot (mode, schematic).
     - mode at every corner (bypass_idd, from the transient after the amplifier has run)
   * - R27
     - The powered-down amplifier loads both ports.
     - serious
     - pfet headers open RD1 (3000 um, 1.1 ohm) and RD2 (300 um, 11 ohm), and XHOLD holds M1's gate at vss.
       A 1000 um stage-2 header ended RD2 at AC ground through its own capacitance, so it is 300 um. On the
       extracted core the MIM bottom plates, M1's gate and RF1 still load the ports, and bypass S21 and S11
       miss (doc/failures.rst). The bypass fault (S3's gate on byp) takes bypass S21 from -6.78 to
       -10.78 dB at tt (patched copy of commit f56efa6). bypass_s21 misses on the clean design too, and the
       fault's bypass S11 (-8.61 dB) and P1dB (11.8 dBm) are both met, so it names the floor row of R34.
     - bypass at every corner (bypass_s21, bypass_s11, bypass_s21_floor); fault bypass_shunt_gate
   * - R28
     - Anything at rfin beyond about 30 fF loses S11 at ss_cold.
     - serious
     - S1 was drawn alone first: at 40 um it added 35 fF and S11 at ss_cold fell from -6.275 to -5.995 dB
       (sp, extracted, scratch copy). It is now 28 um, about 25 fF, with no DC block on its rfin side. The rest
       of the drawn mode still costs about 0.2 dB there, and S11 at ss_cold reads -5.89 dB.
     - sp at ss_cold on the extracted core (s11); doc/layout.rst
   * - R29
     - Make before break closes the bypass around a running amplifier, which then oscillates.
     - serious
     - Mute holds M3's gate at vss through a 10 um nfet in lna_stage2. Held through the hold-off at g3, as
       first planned, the gate still sat at 0.6 V a cycle later and the loop oscillated with 406 mV peak to
       peak at rfin (mode, schematic, tt). With mute at the gate, rfin moves by at most 60 mV peak to peak
       with no tone through reset and both changes, and muted S21 reads -16.7 dB or less.
     - mode at every corner (mode_change_rfin, with lna_ctrl co-simulated); mute at every corner
       (mute_s21); ctrl (ctrl_failures) and its fault ctrl_mute_early, which releases mute a cycle before the
       bypass opens (96 failed checks on a patched copy)
   * - R30
     - A mode bench under a continuous tone would take 37 CPU minutes a corner.
     - medium
     - benches/mode.tcl runs the waits at a 20 ns step with no tone, holds a 200 ps step for 50 ns after each
       control edge, and puts the 2.4 GHz tone in five windows of 24 cycles (before each change and at each
       deadline). With lna_ctrl co-simulated at 52 MHz it takes 53 to 75 s of ngspice a corner for about
       17,800 points, three corners at a time (working tree before commit b609818). Its CPU time is in
       doc/cpu_time.rst.
     - doc/cpu_time.rst
   * - R31
     - The power row has 0.33 mW of room at tt.
     - minor
     - The mode's inverters and switches draw no static current in high gain; the headers' drop lowers
       stage 1's current a little. Power at tt reads 33.49 mW on the schematic (33.67 mW before).
     - function tt (power)
   * - R32
     - Before the logic's reset its outputs can come up as high gain with the bypass closed.
     - medium
     - lna_ctrl resets asynchronously to the bypass state with mute (en low, mute and byp high) and runs the
       sequence to high gain once reset is released through its two-flop synchroniser. The mode bench holds
       rst_n low while the supply ramps, and the logic's outputs reach the pins through the kit's buf_2 on
       vdd, so they rise with the supply. The logic bench checks from time 0 that no output is unknown.
     - mode at every corner (high_gain_reset_us within mode_change_high_gain); ctrl (reset cases)
   * - R34
     - The bypass fault (S3's gate on byp) cannot be judged while bypass_s21 misses on the clean design, and
       its bypass S11 and P1dB read better than clean.
     - medium
     - The project row bypass_s21_floor holds bypass S21 at -8.5 dB, below the worst clean figure with the
       controls at vdd (-8.14 dB, ss_lowrc_hot), and the fault names it. A patched copy reads -10.70 to
       -11.41 dB over the eight corners (bypass with --samples 0 at each corner, working tree before commit
       0b3cb5f).
     - fault bypass_shunt_gate (bypass_s21_floor)
   * - R39
     - Every bench held en, mute and byp at 1.8 V, also at the 1.62 V corners, giving S1 and S2 more gate
       drive than logic on that supply can.
     - serious
     - Every bench drives the control pins at {vdd}: benches/high_gain.inc and bypass.inc, the function,
       enable and mute decks, and the mode bench, whose logic outputs swing to vdd through buf_2. With the
       real levels bypass S21 reads -8.14 dB worst (ss_lowrc_hot) and bypass S11 -6.52 dB worst
       (ff_highrc_cold), and every other mode row is met at every corner (signoff sim at each corner,
       working tree before commit 5e16686 and, for mode, before b609818).
     - bypass, bypass_compression, mute, enable, function and mode at every corner
   * - R40
     - s11, nf and s21 are out of reach as whole rows, so a corner where they are met can regress with CI
       green.
     - serious
     - Guard rows hold each at its met corners with the same limit: s21_met_corners (every corner but ff_hot),
       nf_met_corners (the four cold ones) and s11_met_corners (every corner but ss_hot). The fault
       interstage_estimate_tenfold (the interstage wiring estimate typed as 300 fF) loses S11 at tt (-5.67
       dB), ff_hot (-5.26 dB) and ff_highrc_cold (-5.28 dB), where s11 itself cannot fail, and names
       s11_met_corners (sp with --samples 0 on a patched copy, working tree before commit 0b3cb5f).
     - spec check of signoff/lna.toml; fault interstage_estimate_tenfold (s11_met_corners)
   * - C1
     - The damping that stage 1 needs stops LM from resonating, and no row notices.
     - serious
     - The case held. The project row lm_benefit asks NF at 4.2 GHz with LM shorted to exceed NF as built by
       0.1 dB; it reads -0.040 dB (noise tt, extracted). Still open, listed in signoff/pending.
     - noise tt (lm_benefit)
   * - C2
     - Stage 1 needs about 1.75 V at the slow, low-resistance, hot, 1.62 V crossing.
     - serious
     - Mended: with the DC-coupled stage 1 the crossing runs 8.3 mA in stage 1 and M2 keeps 0.251 V, and
       ss_lowrc_hot is a corner of both configurations.
     - op at ss_lowrc_hot (headroom)
   * - C3
     - The noise figure row left out M1's gate resistance.
     - serious
     - The noise post adds (Rg/Rs)(T/T0)((2 + A1)/(1 + A1))^2 to F at every frequency, with Rg from the drawn
       finger geometry (80 fingers of 5 um by 0.15 um, 48 ohm/sq, contacted at both ends: 1.67 ohm). A1 is
       taken from the input port, because the drawn core keeps only its ports, which makes the term a little
       larger than from M1's gate.
     - noise at every corner (rg1_ohm); tests noise-gate-resistance and noise-gate-term
   * - C4
     - In the stage-alone .noise runs of the cascade check, a source with a series capacitor left s2_in with no
       DC path (it sits between that capacitor and CC), so every operating point fell back on a transient one
       and the noise-parameter fit refused the data at ss_lowrc_hot.
     - serious
     - Each source of the fit has a noiseless 1 Gohm resistor to ground, and the bench fails on a singular
       matrix, failed stepping or a transient operating point in its log. The fit also refuses a residual
       above 1e-4 of F.
     - cascade at every corner (row cascade); tests fit-not-a-twoport and fit-network
   * - C5
     - The stage-2 feedback fault must move a figure of the model, but a row on the model's own S21 at 2.4 GHz
       of at least 12 dB judged at tt alone cannot catch it: with RF2 at a quarter the model still gives
       15.03 dB there (the patched transistors 14.85 dB), against 17.52 dB clean.
     - serious: the fault would not be caught
     - The project row model_s21 holds the model's own S21 at 2.4 GHz to the specification's 12 dB at every
       corner. The clean model reads 12.73 dB least (ff_hot); with the fault it falls to 10.30 dB there.
     - fault stage2_feedback_quarter_model (caught by model_s21 at ff_hot, 10.30 dB); model at every corner
   * - C6
     - In the co-simulated mode bench, adc_bridge inputs with a band between in_low and in_high gave the
       logic an unknown level on every clock edge, and Verilog counts 0 to X and X to 1 as two rising edges.
       The start-up wait halved and a request to bypass left mute low, so rfin swung 319 mV peak to peak.
     - serious: the bench showed a fault of its own as the logic's
     - The inputs cross one threshold at vdd/2 and the clock stays in the digital domain. The bench measures
       each control edge at the pins and fails when one lies more than a quarter cycle from the logic's
       schedule; the greatest offset over the eight corners is 3.84 ns (ss_cold), the buffers' and route's
       delay (doc/failures.rst, "Clock edges counted twice in the co-simulation").
     - mode at every corner (control_edge_error_ns, unmuted_bypass_ns, open_path_ns)
   * - C7
     - S11 missed at ss, 1.98 V, 85 C (-5.52 dB) and tt, 1.62 V, 85 C (-5.96 dB), which no corner ran.
     - serious
     - Made corners. CIN 9 pF and RF1 214 ohm give -6.08 and -6.53 dB.
     - sp (s11_met_corners)
