Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix. Figures name the bench
and corner that gave them.

Stage-1 transconductance short of its budget
--------------------------------------------
M1 was first drawn as 40 fingers of 5 um (200 um) at 6 mA, from a planned gm1 of 75 mS. The kit's nfet_01v8 at
l = 0.15 um and 30 uA/um sits at a VGS of about 0.88 V with gm/Id near 9, so gm1 came out at 55 mS, the match
needed a higher load and A1 fell to 1.85 (stage-1 harness, tt). M1 is now 80 fingers (400 um) at 7 mA, which
gives 84 mS, and M2 was made the same size so that its replica copies it exactly.

Channel noise well above 4kT gm
-------------------------------
Stage 1 alone read 5.0 to 5.3 dB at tt. The per-device noise of the .noise run showed M1's channel noise at
about 1.5 to 2 times 4kT gm in these models (tnoimod = 1 at l = 0.15 um, worse at longer channels), and its 1/f
noise still at a third of that at 0.7 GHz. A longer channel did not help. The fix was more gm (the larger M1 and
7 mA); the remaining gap to the noise figure row is in signoff/pending.

Each stage potentially unstable at 10 MHz
-----------------------------------------
With 2 to 5 pF feedback DC blocks, Rollett K of each stage alone was 0.2 to 0.3 at 10 MHz at every corner
(stage harnesses), because below the corner of RF and CF the feedback is gone while gm stays, and the input
behind CIN is nearly lossless. Stage 2 now has CF2 = 60 pF with RF2 split around it. Stage 1 feeds its gate from
a node held at AC ground by a 30 pF MIM through a 233 ohm resistor to the RF1 and CF1 junction, so that RF1 and
that resistor load the gate wherever CF1 no longer ties the junction to s1_out. Both stages then hold K above 1.06
from 10 MHz up at every corner.

Undamped midpoint inductor turns the feedback regenerative
----------------------------------------------------------
With LM from the formula and nothing across it, the current handed from M1 to M2 lagged by 90 degrees at 4.2 GHz
and the RF1 loop turned positive: S11 of stage 1 reached +1.3 dB and K fell to 0.1 near 3.2 GHz (stage-1
harness, tt). A res_generic_po across lm_a and lm_b in lna_core damps it. The damping that holds S11 and K also
takes away the noise benefit of LM, which is listed in signoff/pending.

Bias core stuck or starved at the slow cold corner
--------------------------------------------------
The first start-up pulled the pfet gate line to vn, and at ss_cold the transient sat at 11 uA of core current
while .op reported a running state; the start-up device now pulls to vss. After that fix the core still fell to
35 uA at ss_cold, because the pfet diode and the nfet pair do not fit in 1.62 V when slow and cold.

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
