Design failures
===============

Each entry is a failure met while building the design and its checks, with its cause and the fix. A figure marked
"harness" comes from a scratch testbench of one block (ideal gate bias, a modelled load), which is not kept in
the repository. The other figures name the project's bench and corner, run on the circuits as they stood at
that step; the current figures are in the README's table.

Stage-1 transconductance short of its budget
--------------------------------------------
M1 was first drawn as 40 fingers of 5 um (200 um) at 6 mA, from a planned gm1 of 75 mS. The kit's nfet_01v8 at
l = 0.15 um and 30 uA/um sits at a VGS of about 0.88 V with gm/Id near 9, so gm1 came out at 55 mS, the match
needed a higher load and A1 fell to 1.85 (stage-1 harness, tt). At commit c03df04 M1 was 80 fingers (400 um) at
6.7 mA, which gave 80 mS, with four 5 um replica units at 1:20.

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
behind CIN is nearly lossless. At commit 2a9ab2b stage 2 had CF2 = 30 pF with RF2 split in two halves around it,
which keeps its bottom plate off both the gate and the drain. Stage 1 fed its gate from a node held at AC ground
by a 40 pF MIM, through a 200 ohm resistor to the junction of RF1 and CF1, so that RF1 and that resistor loaded
the gate wherever CF1 no longer tied the junction to s1_out. K of stage 1 alone was then 1.004 to 1.095 over the
corners and K of stage 2 alone 1.43 at tt (stages).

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
rather than a peak. At commit 2a9ab2b the damping was 1.5 ohm, which cost 0.06 dB (noise tt), and the project's
row lm_benefit stayed unmet in signoff/pending.

Bias core stuck or starved at the slow cold corner
--------------------------------------------------
The first start-up pulled the pfet gate line to vn, and at ss_cold the transient sat at 11 uA of core current
while .op reported a running state; the start-up device now pulls to vss. After that fix the core still fell to
35 uA at ss_cold, because the pfet diode and the nfet pair did not fit in 1.62 V when slow and cold, and DIBL at
l = 0.15 um pulled gm Rs down. The core pair is now 2 um long with K = 8, on res_high_po. When this note was
written stage 1 kept 4.9 mA at ss_cold (bias harness).

Supply current spread over the mismatch samples
-----------------------------------------------
The first bias spread the supply current from 13.7 to 22.3 mA and S21 over 3.5 dB across the 30 samples at tt
(sp tt). The core pair's offset against about 0.1 V across its source resistor made most of it. At commit
2a9ab2b, with the longer pair and K = 8, the spread was 0.9 mA, and S21 spanned 13.2 to 13.7 dB (sp tt); the
1:20 replicas at M1's length then set the floor.

Slow start-up at the slow corners
---------------------------------
Start-up after the 1 us ramp took 10.3 to 10.5 us at ss_hot and ss_cold, against 10 us. The bias core settled
in 1.3 us; the tail came from the stage-1 gate feed (10.9 kohm, then 5.9 kohm, into 40 pF of CB1 plus the
feedback capacitors), from the bias divider that supplies that charge, and from stage 2's 10 kohm gate feed
working into CF2 multiplied by the stage's gain. At commit 2a9ab2b the feeds were 1 kohm and 3 kohm and the
divider 7.2 kohm, which gave 5.2 us at ss_hot and 5.0 us at ss_cold (function).

Input match at the slow corners
-------------------------------
At commit 2a9ab2b S11 was -6.14 dB at tt but -4.41 dB at ss_hot and -5.14 dB at ss_cold (sp), because
res_generic_po reads 23 % high there, which raises RF1 and Rin, and the slow devices lower gm1. Closing the
corners was the next stage of work; the row stayed in signoff/pending. Stage 1 alone held K at 1.004 at ss_hot
(stages), with no margin.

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

Stage 1 unstable without its low-frequency shunt
------------------------------------------------
RSH held K of stage 1 alone above 1 at 10 MHz but loaded s1_out in the band (R11). Without it, and with the
gate fed directly through 5 kohm, K fell to 0.27 to 0.40 at 10 MHz (stages, every corner, first-cut sizes).
Four ways were tried before the fix, each on the stages bench at every corner:

1. A larger feedback DC block, in 30 um MIM units. K reached 1.05 to 1.20 with 55 units and 1.32 to 1.44 with
   126 (230 pF), but the bottom plate on s1_out cost the band: with 80 units tt read S21 9.45 dB, S11 -3.0 dB
   and NF 6.14 dB. Splitting RF1 around the capacitor still left S11 near -3 dB.
2. A 300 ohm to 1 kohm gate shunt to a decoupled node: K 0.49 to 0.74.
3. A 16 to 24 unit feedback capacitor with a 400 ohm to 1 kohm shunt: K 0.73 to 0.93.
4. DC-coupled feedback at the first cut's sizes: K 1.36 to 1.55, but stage 1 ran 5.3 mA at ss_hot and
   10.8 mA at ff_cold, with 0.062 V of headroom at ff_cold and S11 -3.92 dB at ss_hot, as R18 foresaw.

The fix keeps the DC-coupled feedback (RF1 from s1_out straight to M1's gate, no DC block) and re-sizes the
stage around the current range that the supply now sets: M2 at 60 fingers so that M1 keeps its VDS at
ff_cold, and the cascode gate trimmed against the fast, cold crossing. K of stage 1 alone is 1.35 to 1.53
over the corners and at least 1.36 on the 30 samples at ss_hot (stages, commit 84b061e). A 2 kohm divider
from the gate to vss was also tried to lower M1's gate below s1_out; it cost 0.4 dB of S21 at ff_hot and
raised NF at tt to 4.87 dB.

Noise figure at the corners
---------------------------
With RSH gone, the noise figure was attempted again with the whole amplifier (noise bench; NF at 0.7, 2 and
4.2 GHz in dB; shares of F - 1 at 4.2 GHz):

1. DC-coupled feedback, M1 80 and M2 40 fingers, RD1 125 ohm, RF1 230 ohm, 7.6 mA: 4.35, 4.30, 4.96 at tt and
   5.13, 5.22, 6.19 at ss_hot (M1 1.85, RF1 0.42 at ss_hot). S11 -7.7 dB at tt, -4.5 dB at ss_hot.
2. M1 at 100 fingers and 8.6 mA, RF1 264 ohm: 3.72, 3.77, 4.65 at tt and 4.44, 4.64, 5.87 at ss_hot, but S11
   rose to -5.8 dB at tt and -3.5 dB at ss_hot.
3. M1 80, M2 80 fingers, RF1 247 ohm: 4.04, 3.99, 4.66 at tt, 5.91 dB at ss_hot at 4.2 GHz, S11 -6.7 dB at tt.
4. As built: M1 80 and M2 60 fingers, RF1 235 ohm, RD1 104 ohm and 8.9 mA, using the current that the M1
   replica branch no longer needs. 4.01 dB at 2 GHz and 4.62 dB at 4.2 GHz at tt, 5.80 dB at ss_hot,
   4.06 dB at ss_cold, 3.82 dB at ff_cold, 6.32 dB at ff_hot (noise, commit 84b061e).

The row is met at the cold corners and missed at tt by 0.12 dB and at the hot corners by 1.3 to 1.8 dB. The
reasons, with the budget at every corner, are in doc/noise.rst.

Input match at ss_hot
---------------------
S11 at ss_hot is -4.64 dB at 4.2 GHz, where the limit is -6 dB. At 1.62 V stage 1's DC-coupled loop runs at
6.4 mA, and about 0.6 pF of gate capacitance meets a falling stage gain at the top of the band, so the input
resistance climbs above 100 ohm. Attempts, each on the sp bench at every corner:

1. The first design (constant-gm bias, RSH): -4.42 dB at ss_hot.
2. DC-coupled feedback with M2 at 80 fingers: -4.06 dB.
3. A 35 fF or 77 fF MIM across RF1: -5.26 and -5.83 dB at ss_hot, for 0.8 and 1.7 dB of S21 at tt and 0.12
   and 0.28 dB of NF.
4. M2 at 60 fingers (less capacitance on s1_out) and 0.6 mA more in stage 1: -4.64 dB, kept. ss_cold moved
   from -5.38 to -6.09 dB.
5. RF1 on res_high_po, whose resistance rises less at the slow corners: ss_cold fell back to -5.75 dB, because
   its body capacitance loads M1's gate.

The row stays in signoff/pending.

S21 at the fast, hot, low-supply corner
---------------------------------------
ff_hot (ff, 1.62 V, 85 C, low passives) reads S21 11.08 dB at 4.2 GHz against 12 dB, and 12.8 dB at 2.4 GHz.
The fast, short devices at low VDS have twice the output conductance of tt (M3 8.5 mS against 3.9 mS), gm/Id
falls, and RF1 is 10 % low, so A1 is 3.15 at 1 GHz against 4.64 at tt (op). Attempts:

1. The first design: 9.06 dB.
2. DC-coupled stage 1 with M2 at 80 fingers: 10.83 dB.
3. Stage 2: RF2 at 1.54 kohm gave 0.17 dB and K of stage 2 1.14; M3 at 60 fingers gave 0.5 dB but S11 at tt
   -5.6 dB; M3 at l = 0.2 and 0.25 um lost 1.3 and 2.6 dB at tt and gained at most 0.1 dB here.
4. M2 at 60 fingers: 11.08 dB, kept.

The transient gain at 2.4 GHz (row function) is 12.79 dB there and met. S21 stays in signoff/pending, and
with it the stage-2 feedback fault, whose row already misses on the clean design.

Replica ratio shifted by the models at the slow and fast corners
----------------------------------------------------------------
With each replica's drain held within 3 mV of its RF device's drain, M3's replica still read 19.56 to 20.38 over
the corners, because the kit's slow and fast models shift a single-finger device 1.6 to 2.8 % against a 40-finger
one. The replica is now one device of two fingers, and reads 19.75 to 20.20 at every corner and crossing
(op, commit 84b061e). Over the 30 tt samples its sigma is 2.2 % of the mean, which spreads the supply current by 0.29 mA
(0.5 mW) sigma against the power row's 0.33 mW of margin at nominal.

Replica loop too slow or alive without the core
-----------------------------------------------
The loop that holds M3's replica drain first had a resistor tail, and its output slewed the decoupled gate line
at about 7 uA, which made start-up 8.1 us at ss_cold. A 50 uA mirror tail fixed that but, with the start-up
device removed, the pair's gates sat at vdd and charged stage 2's gate, so the supply drew 9.4 mA and the
stuck core was hidden. An nfet keyed on the cascode-gate reference now holds g3 low while the core is off.

Cascode gate at the slow, cold corner
-------------------------------------
A cascode gate generated from a VGS/R current left M1's VDS at 0.25 to 0.29 V at ss_cold, where K of the
first design's stage 1 fell to 0.98. On a constant-gm current through res_generic_po it left 0.095 V of
headroom at ss_lowrc_hot. The constant-gm current through res_high_po is kept; with the DC-coupled stage it
was trimmed once more so that M1 keeps 0.113 V at ff_highrc_cold.

RF wiring of the first drawing
------------------------------
The first drawing of lna_core, on the netlist before this corner closure, ran every net on met4 tracks in
channels under each row and joined them with met3 trunks at the left edge. It was DRC-clean and matched LVS,
but its extraction carried 12.8 pF of wiring, and S21 at tt fell to 11.81 dB against 14.73 dB on the
schematic (lna_core sp, extracted and --schematic). Removing the coupling capacitance from the extracted
netlist recovered 1 dB, and removing all ground capacitance but the MIM bottom plates 2.1 dB. The core is now
drawn with the RF nets point to point: stage 1 stands as one column (CIN, M1, the damping resistor, M2, RD1),
stage 2's arrays sit against M3, and only the bias and supply nets use the channels. At commit 721dad4 the
extraction carried 7.1 pF, of which 3.8 pF was the MIM units' own top-to-bottom parasitic, and S21 at tt was
0.95 dB below the schematic (16.04 against 16.99 dB). Removing the MIM bottom plates' ground capacitance from
that netlist would be worth 0.65 dB more, and every other RF net together at most 0.45 dB.

The schematics first carried wire-load estimates, but LVS refuses them as ideal elements, so the drawn blocks
lost them once the layout existed.

Input match at ss_cold on the extracted core
--------------------------------------------
With RF1 at 235 ohm, S11 at ss_cold read -5.85 dB on the extracted core against -6.09 dB on the schematic with
its estimates. RF1 at 228 ohm gave -6.10 dB and 223 ohm -6.27 dB, for 0.05 and 0.08 dB of NF at tt and 0.1 and
0.2 dB of S21 at ff_hot (sp and noise, extracted, scratch copies). 223 ohm was kept, so when this note was
written S11 missed at ss_hot alone.

Stage-alone noise runs without a DC path
----------------------------------------
The cascade bench's first runs fed stage 2 from sources with a series capacitor, which left s2_in between
that capacitor and CC with no DC path. Every operating point of those runs fell back on a transient one, the
fit's residual reached 1.5e-4 of F at ss_lowrc_hot, so the fit refused the data there, and the agreement
elsewhere was only 0.012 dB (cascade, every corner, first cut of the bench). Each source now has a noiseless
1 Gohm resistor to ground, and the bench fails when its log shows a singular matrix, failed stepping or a
transient operating point. At commit b5b8de8 the fit residuals were near 1e-11 and the greatest error 7e-5 dB.

Model row that could not see the stage-2 fault
----------------------------------------------
With RF2 at a quarter the model fitted to the patched core still gives 15.03 dB at 2.4 GHz at tt (17.52 dB
clean), so a row on the model's own S21 at 12 dB judged at tt alone would pass the fault. The row model_s21
is judged at every corner, where the fault takes the model to 10.30 dB at ff_hot (12.73 dB clean), and the
fault entry stage2_feedback_quarter_model fails it.

The entries below were met while the gain-step bypass mode was built. Their figures come from runs on the
schematic (`signoff sim signoff/lna.toml BENCH --corner CORNER --schematic`) on the working tree before
commit 9ad5fe1, unless they say otherwise.

Stage-2 header loading rfout in bypass
--------------------------------------
The first header above RD2 was 1000 um wide (3.3 ohm, 30 mV at 9 mA). In bypass its drain capacitance ends RD2
at AC ground, so rfout sees RD2 through COUT, and bypass S21 read -5.27 dB at 4.2 GHz at tt (bypass). Without
that header's capacitance it read 1.3 dB better. The header is now 300 um (11 ohm, 0.1 V at 9 mA), and the
replica loop keeps stage 2's current (below), which gave -4.19 dB. A 200 um header gained 0.2 dB more at ss_hot
but took 0.26 dB from S21 at 2.4 GHz at ff_hot, where the function row has 0.5 dB of margin, so it was
dropped. The attempts on bypass S21 are in doc/attempts/bypass_s21_*.rst.

Replica reference below the header
----------------------------------
With the header copy above M3's replica string alone, the loop held the replica's drop against a reference
string hanging from vdd, so the header's 0.1 V came out of RD2's drop and stage 2 fell from 7.50 to 6.49 mA at
ss_hot (op). Both strings now hang from the copy, which cancels its drop, and stage 2 runs 7.48 mA there.

Floating nodes in power-down
----------------------------
In bypass the replica strings, the loop amplifier's mirror and its output node had no DC path, and the bypass
compression transient stopped with "timestep too small" at 15 ns, naming one of them. Small nfets now hold the
strings' top, the mirror's supply and p3 at vss while en is low. The run still stopped at the same level edge
with a 4 ps step limit while 3 ps and 5 ps ran, so the bench used 3 ps. With the long header fingers
(commit 5cec658) it uses 8 ps, which ran at all eight corners.

Mute through the replica loop's hold-off
----------------------------------------
Mute first lifted the hold-off, which holds g3 low, as the plan had it. Stage 2's gate sits behind the 3 kohm
feed and CC, so it still read 0.6 V a cycle after mute, when the bypass closed, and the amplifier oscillated
around the bypass: 406 mV peak to peak at rfin at tt, with the gate swinging from 0.5 to 1.1 V (mode). A 10 um
nfet now holds M3's gate itself at vss, at RF too, and lna_stage2 takes mute, while lna_bias_dist takes only
en. A transmission gate that opened the feed while muted kept vg3 in place, but at ss_cold its resistance at
mid-rail slowed the supply start-up to 11.7 us (function), so it was removed.

Header edges kicking rfin
-------------------------
With 4 um and 2 um inverters driving the headers, stage 2's drain rose by 1.1 V in 2 ns when en rose in
bypass, and M1's gate moved within a nanosecond with s1_out. Through COUT, the closed bypass and CIN that
reached rfin as a 197 mV kick at tt (mode). With inverter devices 4 um and 8 um long, both nodes take 30 to
50 ns, and rfin moves by at most 60 mV peak to peak (ff_cold). Slowing stage 2's gate further with an nfet of
w = 0.42 um and l = 20 um made the operating point at zero supply fail at the slow corners (the same device
at w = 0.5 um did not), so the drivers stay at 4 and 8 um of length.

Stage 2's return after mute
---------------------------
When mute falls, M3's gate recharges through its 3 kohm feed while CF2 carries the drain's fall back to the
gate, and the supply current takes 2.7 to 6 us to come within 2 % of its final value. With the plan's 10 us
start-up wait, high gain came 12.9 us after the request at tt (mode). The wait is a setting of the logic, so
the mode bench uses 208 cycles at 52 MHz (4 us). High gain then comes 7.0 to 10.0 us after the request at the
five corners, and the gain at the 12 us deadline is within 0.03 dB of the settled gain.

Input match at ss_cold with the bypass mode
-------------------------------------------
S1 was first 40 um, from its 26 fF on the schematic. Drawn, with its contacts, strap and gate wiring, it added
35 fF at rfin, and S11 at ss_cold fell from -6.275 dB to -5.995 dB with S1 alone drawn on the core of commit
6db804d (sp, extracted, scratch copy). S1 is now 28 um, about 25 fF. With the whole mode drawn, S11 at ss_cold
reads -5.89 dB (sp, extracted, working tree after commit 9ad5fe1). Taking S1 out of that extraction gives
only -6.04 dB, and shorting the stage-1 header -5.92 dB, so the rest of the drawn mode costs about 0.2 dB of
the 0.27 dB of margin that the row had. Lowering RF1 by 5 ohm would buy 0.17 dB but costs 0.03 dB of noise
figure at tt, where the mode has already used 0.08 of its 0.1 dB. The row s11, already out of reach at
ss_hot, now misses at ss_cold too.

Bypass loss on the extracted core
---------------------------------
The schematic gave bypass S21 -4.38 dB at tt at 4.2 GHz, the extracted core -6.96 dB with a 3 um line and
-6.82 dB with a 1.6 um line (bypass tt). The schematic has no MIM bottom plates, and the extraction puts
127 fF of CIN's on rfin and 144 fF of COUT's on rfout, besides 0.2 pF on the 625 um line and S1's narrower
width. Bypass S11 moved from -9.76 to -6.74 dB for the same reason. Both rows stay in signoff/pending.

Five edits of the extracted netlist at tt (commit 5cec658, doc/attempts/bypass_s11_*.rst) showed where the
loss sits. Turning CIN or COUT over moves its bottom plate off the port but leaves it on M1's gate or M3's
drain, which the 14.6 pF capacitor ties to the port at RF, and S11 moves by 0.06 dB at most. S1 at 14 um
leaves S11 at -6.76 dB and takes S21 to -8.71 dB; S1 at 56 um gives S21 -5.73 dB and S11 -6.02 dB. Already
at 0.7 GHz bypass S21 is -4.03 dB, so much of the loss is resistive: S1's channel and the powered-down
amplifier's loading at both ports. The line was not varied in these edits. No fix within this
topology was found; a series switch between rfin and CIN, or a bypass with series inductance that absorbs
the port capacitance, would be a different design.

Header fingers in the extracted netlist
---------------------------------------
signoff simulates the extracted core finger by finger, and the headers drawn in 5 um fingers (600 for the
stage-1 header, 60 for stage 2's) gave 1099 device lines in the flat extraction. A stages deck, five copies of
the core, then took 4.7 GB, and the whole `.ci/run` on commit 0ada0cf did not end within CI's two hours.
The headers are DC switches, so they are drawn in long fingers now: 25 fingers of 20 um for each of the six
stage-1 units, 20 of 15 um for stage 2 and one of 15 um for its copy. The extraction now has 607 device
lines, a stages deck at tt takes 2.4 GB, and the rows at tt read as before (NF at 4.2 GHz
4.7333 dB against 4.7329 dB in the CI run on commit 9fcf8a3, bypass S21 -6.78 dB; `signoff sim
signoff/lna.toml BENCH --corner tt`, working tree before commit 5cec658).
On the way, 25 um fingers in the old three rows of two shorted top1 to vdd in LVS, and so did a single row of
two; the short was not traced. In the three rows, 10, 12.5 and 20 um fingers matched in LVS (20 um with met3
spacing errors in DRC); one row of six 20 um units passes both and keeps the header's footprint.

Clock edges counted twice in the co-simulation
----------------------------------------------
The first mode bench with lna_ctrl co-simulated fed the clock, rst_n and gain_step into the logic through
ngspice's adc_bridge with in_low at 0.3 vdd and in_high at 0.7 vdd. Between the two the bridge gives an
unknown level, and Verilog takes both 0 to X and X to 1 as rising edges, so the logic saw two clock edges
for each real one. The start-up wait came out at half its length, mute fell on the same edge as the bypass
opened, and one request was missed: mute stayed low through the bypass, and rfin swung 319 mV peak to peak
(mode tt, working tree before commit b609818). The inputs now cross a single threshold at vdd/2, and a
bench on the logic alone gave each edge where lna_ctrl's cycle count puts it. The clock also moved into the
digital domain (d_osc), because an analog pulse source set four breakpoints a cycle and took the run from
about 18,000 to 80,000 points. The mode bench now checks each control edge at the pins against the
schedule that places its fine steps, and fails when one lies more than a quarter cycle away.

Input match at the hot crossings
--------------------------------
Two crossings of the specification's ranges that no corner ran missed S11: slow devices with high passives
at 1.98 V and 85 C read -5.52 dB at 4.2 GHz and typical devices at 1.62 V and 85 C -5.96 dB (sp, extracted,
commit dd395cc). At 85 C gm1 falls, and with slow devices RF1 runs 23 % above its typical value, so stage 1's
input resistance rises at the top of the band, 42 - j57 ohm at 4.2 GHz at the first. The cascode's headroom
is no part of it there, since the supply is 1.98 V. Scratch edits of the extracted netlist showed where the
margin sat: taking CIN's 127 fF bottom plate off rfin was worth 0.93 dB at that crossing, CC's 77 fF at s2_in
0.67 dB and M1's 44 fF of gate wiring 0.34 dB. Both crossings are now corners (ss_highv_hot and tt_lowv_hot),
CIN is 9 pF in six units of 30 by 25 um (84 fF at rfin) and RF1 is 214 ohm, and S11 reads -6.08 and -6.53 dB
there and -6.49 dB at ss_cold (spec check, working tree after commit dd395cc). The five attempts are in
doc/attempts/s11_9_* to s11_13_*. A smaller CIN raises the noise figure at 0.7 GHz: four 30 um units with
RF1 at 214 ohm took ff_lowv_cold over 4.5 dB.
