Design review
=============

Before any design work the plan was read against the specification for faults that a worked case can show
(findings R1 to R10), and a second reading of the plan added three cases (C1 to C3). The table gives each
failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures name
the run that made them; "sp tt" means `signoff sim signoff/lna.toml sp --corner tt` on the commit that carries
this file, and "harness" a scratch testbench of one block that is not kept in the repository.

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
     - LM keeps the formula's value (8.33 nH from C1 = 550 fF and C2 = 289 fF, stages tt). A res_generic_po
       across lm_a and lm_b in lna_core damps it; 1.5 ohm was chosen because every larger value cost noise
       and input match (case C1). Undamped, stage 1 reached S11 = +1.3 dB and K = 0.1 (stage-1 harness, tt).
     - stages bench at every corner: alpha at 1, 2.4, 3.1 and 4.2 GHz (-10.1 degrees at 4.2 GHz at tt, -7.4 at
       ff_cold), K of stage 1 with LM as built (k1_min, a locked row: 1.056 at tt, 1.095 at ff_cold) and with
       LM shorted (k1_lm_short_min).
   * - R2
     - The stage-1 gain budget broke the shunt-feedback identity A1 = RF1/RS - 1.
     - serious
     - Budgets redone from Rin = (RF + RL)/(1 + gm RL) and A = (gm RF - 1) RL/(RF + RL). The sp bench prints
       A1 Rin at 1 GHz. It reads 183.5 ohm against RF1 = 230 ohm, which the two equations predict
       (182.5 ohm with gm1 = 80 mS and RL1 = 64.5 ohm): A1 Rin equals RF1 only where gm1 RL1 is much greater
       than 1, and here it is 5.2.
     - sp tt (a1_1g, rin_1g_ohm, a1_rin_1g_ohm)
   * - R3
     - No interstage DC block: M3's gate sat at M2's drain and drew several times its current.
     - serious
     - CC is inside lna_stage2 with the vg3 feed on the gate side; the stage benches terminate s1_out through
       DC blocks of their own.
     - function tt: M3's gate 0.8938 V against vg3 0.8938 V, supply 17.12 mA.
   * - R4
     - Stage-1 headroom ignored how constant gm moves the current.
     - serious
     - The project's row headroom (least VDS - VDSAT of M1, M2 and M3 at the operating point, at least
       0.1 V) runs at every corner; the crossings are in crossings/lna_crossings.toml. Closing the corners
       belongs to the next stage of work.
     - sp at every corner (headroom_v); make crossings
   * - R5
     - Compression had no margin at ss_cold.
     - serious
     - Stage 2 is fed with a constant-gm current plus a VGS/R current from lna_bias. Its corner spread is
       still wider than planned: 7.5 mA at ss_cold to 10.6 mA at ff_cold against 9.0 mA at tt (sp).
     - compression at every corner (p1db, a locked row)
   * - R6
     - The start-up row could pass a stuck core.
     - serious
     - start_us counts from the end of the ramp and is printed only where the final supply current is at
       least 8.75 mA. A copy without the start-up device XST stayed at 0.3 uA and printed no start_us at
       ss_cold with both ramps.
     - the planted fault startup_removed (fails spec:startup at every corner)
   * - R7
     - The function transient would not fit in CI.
     - serious
     - The ramp runs with a 20 ns step and no tone; the tone is a repeated 16-point cycle whose breakpoints hold
       the step fine only inside its 30-cycle window.
     - function ss_cold with ramp_us = 100: 7785 points, 4.8 CPU seconds (doc/cpu_time.rst)
   * - R8
     - The planted midpoint fault could not fail nf_slope.
     - serious
     - Not built yet: the fault comes with the row it breaks, chosen by running the patched copy once; today the
       rows it could break are not met on the clean design either. Listed in signoff/pending.
     - none yet
   * - R9
     - The replicas did not copy the RF devices' drain voltages.
     - minor at tt
     - M1's replica is a cascode with a scaled resistor for the midpoint's DC drop, and M3's replica sits under
       cascodes that hold its drain near M3's.
     - sp tt: ratio 19.85 for M1 (VDS 0.273 V against 0.281 V) and 20.34 for M3 (VDS 0.924 V against 0.885 V).
       With five cascode copies M3's ratio was 20.54, 2.7 % off, so the copies went to eight. Over the
       corners M3's ratio still reaches 21.6 (ss_cold), which belongs to closing the corners.
   * - R10
     - A noisy load in .noise adds 0.1 to 0.2 dB; CIN's bottom plate loads the input.
     - minor
     - The load is noiseless (noisy=0). The source resistor is noiseless too and its 290 K noise is added in
       the post, because ngspice takes temp= on a resistor as a rise above the circuit temperature. CIN's
       bottom plate is on rfin and counted in its 110 fF estimate.
     - tests: noise-attenuator (3.000 dB at 290 K) and noise-attenuator-hot (1 + (L - 1) T/T0 at 85 C)
   * - C1
     - The damping that stage 1 needs stops LM from resonating, and no row notices.
     - serious
     - The case held. The project's row lm_benefit asks NF at 4.2 GHz with LM shorted to exceed NF as built by
       0.1 dB; it reads -0.06 dB (noise tt) with 1.5 ohm of damping, and -0.12, -0.70 and -1.9 dB with 3, 20
       and 50 ohm. With M2's source near 1/gm2 the formula puts the current transfer near -C2/C1 at 4 GHz, so
       the inductor inverts the midpoint current instead of peaking it. Still open, listed in
       signoff/pending.
     - noise tt (nf_lm_gain_db)
   * - C2
     - Stage 1 needs about 1.75 V at the slow, low-resistance, hot, 1.62 V crossing.
     - serious
     - The case held. At that crossing stage 1 runs at 9.1 mA against 6.7 mA at tt, and M2 keeps only 0.020 V
       over VDSAT (make crossings, doc/crossings.rst). The project's headroom row reads 0.157 V at tt and at
       least 0.106 V at every locked corner. A 1 mA rise in stage 1 gained 0.2 dB of noise figure but took the
       ss_hot headroom to 0.039 V, so it was not kept. Still open, listed in signoff/pending.
     - sp at every corner (headroom_v); make crossings (ss_lowrc_hot)
   * - C3
     - The noise figure row left out M1's gate resistance.
     - serious
     - The noise post adds (Rg/Rs)(T/T0)((2 + A1)/(1 + A1))^2 to F at every frequency, with Rg from the drawn
       finger geometry (80 fingers of 5 um by 0.15 um, 48 ohm/sq, contacted at both ends: 1.67 ohm) and A1
       from the same run. It adds about 0.05 to F at tt.
     - noise at every corner (rg1_ohm); tests noise-gate-resistance and noise-gate-term
