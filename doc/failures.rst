Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix. A figure marked
"harness" comes from a scratch testbench of one block (ideal gate bias, a modelled load), which is not kept in
the repository. The other figures name the project's bench and corner, run on the circuits as they stood at
that step; the current figures are in the README's table.

Stage-1 transconductance short of its budget
--------------------------------------------
M1 was first drawn as 40 fingers of 5 um (200 um) at 6 mA, from a planned gm1 of 75 mS. The kit's nfet_01v8 at
l = 0.15 um and 30 uA/um sits at a VGS of about 0.88 V with gm/Id near 9, so gm1 came out at 55 mS, the match
needed a higher load and A1 fell to 1.85 (stage-1 harness, tt). M1 is now 80 fingers (400 um) at 6.7 mA, which
gives 80 mS, with four 5 um replica units at 1:20.

Noise figure above its limit
----------------------------
The noise figure is the row that the first cut misses by most. Three attempts are recorded:

1. Stage 1 as first drawn (M1 200 um at 6 mA, RF1 230 ohm, RD1 82 ohm) read 5.0 to 5.3 dB alone in its
   harness at tt, against a budget of 2.9 to 3.8 dB.
2. M1 doubled to 80 fingers at 7 mA (gm1 84 mS), RD1 76 ohm, RF1 240 ohm: stage 1 alone read 3.76 to 4.35 dB
   with LM shorted and up to 4.70 dB with LM as built; the whole amplifier read 6.1 dB at 4.2 GHz (noise tt).
3. In the whole amplifier: M2 cut to 40 fingers, RD1 125 ohm, CF1 15 pF, LM nearly shorted, stage-2 feedback
   raised to 1.19 kohm for more stage-1 gain. The whole reads 4.69 dB at 2 GHz and 5.43 dB at 4.2 GHz (noise
   tt), 4.67 to 6.16 dB over the corners. A further 1 mA in stage 1 gave only 0.2 dB and left 0.039 V of
   headroom at ss_hot.

The per-device noise of the .noise run at 4.2 GHz at tt gives the shares of F - 1 as M1 1.24, RF1 0.39, M3
0.25, stage 2's 15 ohm gate stopper 0.12, M2 0.11, RD1 0.10 and the low-frequency shunt RSH 0.07. M1's channel
noise in these models is 1.5 to 2 times 4kT gm at l = 0.15 um (tnoimod = 1), worse at longer channels, and its
1/f noise is still a third of that at 0.7 GHz. About 0.85 pF at M1's gate, half of it Cgd multiplied by the
midpoint swing, doubles M1's share at the top of the band and also holds S11 near -6 dB there. The row stays
in signoff/pending with its best figure.

Each stage potentially unstable at 10 MHz
-----------------------------------------
With 2 to 5 pF feedback DC blocks, Rollett K of each stage alone was 0.2 to 0.3 at 10 MHz at every corner
(stage harnesses), because below the corner of RF and CF the feedback is gone while gm stays, and the input
behind CIN is nearly lossless. Stage 2 now has CF2 = 30 pF with RF2 split in two halves around it, which keeps
its bottom plate off both the gate and the drain. Stage 1 feeds its gate from a node held at AC ground by a
40 pF MIM, through a 200 ohm resistor to the junction of RF1 and CF1, so that RF1 and that resistor load the gate
wherever CF1 no longer ties the junction to s1_out. K of stage 1 alone is now 1.004 to 1.095 over the corners
and K of stage 2 alone 1.43 at tt (stages).

Undamped midpoint inductor turns the feedback regenerative
----------------------------------------------------------
With LM from the formula and nothing across it, the current handed from M1 to M2 lagged by 90 degrees at 4.2 GHz
and the RF1 loop turned positive: S11 of stage 1 reached +1.3 dB and K fell to 0.1 near 3.2 GHz (stage-1
harness, tt). A res_generic_po across lm_a and lm_b in lna_core damps it.

Three attempts looked for a midpoint where LM lowers the noise figure. With 150 ohm across it (alpha within
45 degrees) NF at 4.2 GHz was 0.66 dB worse than with LM shorted (stage-1 harness, tt). With M1 at 80 fingers
and 33 ohm it was 0.35 dB worse and S11 lost 2 dB. In the whole amplifier, with M2 at 40 fingers, every damping
from 3 to 500 ohm made it worse, by 0.12 dB at 3 ohm and 1.9 dB at 50 ohm. The cause is the formula itself in
this stage: M2's source sits near 1/gm2, so the current transfer at 4 GHz comes out near -C2/C1, an inversion
rather than a peak. The damping is now 1.5 ohm, which costs 0.06 dB (noise tt), and the project's row
lm_benefit stays unmet in signoff/pending.

Bias core stuck or starved at the slow cold corner
--------------------------------------------------
The first start-up pulled the pfet gate line to vn, and at ss_cold the transient sat at 11 uA of core current
while .op reported a running state; the start-up device now pulls to vss. After that fix the core still fell to
35 uA at ss_cold, because the pfet diode and the nfet pair did not fit in 1.62 V when slow and cold, and DIBL at
l = 0.15 um pulled gm Rs down. The core pair is now 2 um long with K = 8, on res_high_po, and stage 1 keeps
4.9 mA at ss_cold (bias harness).

Supply current spread over the mismatch samples
-----------------------------------------------
The first bias spread the supply current from 13.7 to 22.3 mA and S21 over 3.5 dB across the 30 samples at tt
(sp tt). The core pair's offset against about 0.1 V across its source resistor made most of it. With the longer
pair and K = 8 the spread is 0.9 mA, and S21 spans 13.2 to 13.7 dB (sp tt); the 1:20 replicas at M1's length
now set the floor.

Slow start-up at the slow corners
---------------------------------
Start-up after the 1 us ramp took 10.3 to 10.5 us at ss_hot and ss_cold, against 10 us. The bias core settled
in 1.3 us; the tail came from the stage-1 gate feed (10.9 kohm, then 5.9 kohm, into 40 pF of CB1 plus the
feedback capacitors), from the bias divider that supplies that charge, and from stage 2's 10 kohm gate feed
working into CF2 multiplied by the stage's gain. The feeds are now 1 kohm and 3 kohm and the divider 7.2 kohm,
which gives 5.2 us at ss_hot and 5.0 us at ss_cold (function).

Input match at the slow corners
-------------------------------
S11 is -6.14 dB at tt but -4.41 dB at ss_hot and -5.14 dB at ss_cold (sp), because res_generic_po reads 23 %
high there, which raises RF1 and Rin, and the slow devices lower gm1. Closing the corners is the next stage of
work; the row stays in signoff/pending. Stage 1 alone holds K at 1.004 at ss_hot (stages), with no margin.

Floating node in the stages bench
---------------------------------
The stages bench first terminated the unused s2_in ports through DC blocks, which left them floating at DC.
The operating point then failed and ngspice fell back to a transient one. The ports are now terminated by
50 ohm directly, since CC already blocks them.

Noise source temperature
------------------------
A 50 ohm source written with temp=16.85 read as 317 K at 27 C, because ngspice 45 takes temp= on a resistor
instance as a rise above the circuit temperature. The noise bench now makes the source resistor noiseless and
the post adds its 290 K noise as the 1 of F = 1 + vn^2/(4 k T0 Rs). The attenuator cases in tests/ read
3.000 dB at 290 K and 1 + (L - 1) T/T0 at 85 C.

Touchstone output from .sp
--------------------------
ngspice's wrs2p writes nothing after a .sp analysis ("No Rbase vector given") until a vector Rbase is made in
the plot, so the decks set `let Rbase = 50` before writing.
