Layout
======

lna_core is drawn by layout/lna_core.tcl in Magic from the kit's device generators, and `make layout` writes
build/layout/lna_core.gds and runs signoff/lna_core.toml on it: the kit's KLayout DRC deck and Magic's full
rules, netgen LVS against the schematic, and the C-only extraction that every bench of signoff/lna.toml then
simulates. The midpoint inductor is not drawn; lm_a and lm_b come out on met5 at the top edge.

.. image:: layout.png

The core is 2.13e5 um2 (`signoff run signoff/lna_core.toml` on the working tree after commit dd395cc). Stage 1
stands as one column at the upper left, from the bottom: CIN (six units of 30 by 25 um, rfin on its
bottom-plate bus to the left edge), M1 with XHOLD and stage 1's inverter nfet beside it, the damping resistor,
M2, the four RD1 strips, a channel that carries top1, and the six supply headers XH1 in one row with the
inverter's pfet, each of 20 um fingers. RF1 stands beside M1 from the g1 bus to s1_out. Stage 2 is one row to
its right with its arrays above it (CC, COUT and CF2, each with the plate that can take it toward the row),
and rfout leaves on met5 at the right edge. The mute pull-down XMUTE sits between RS and M3, so that its drain
joins the gate bus with the three resistor heads, and XH2 with stage 2's inverter stands in a pfet row just
past RF2A, where a top2 track of the shared channel reaches RD2's foot. The RF nets run point to point on the
upper metals. The bias core and the distribution fill the lower rows, behind a p+ substrate tie, with their
nets on met4 tracks in channels under each row and met3 trunks at the left edge, and their new power-down
devices sit at the ends of the rows of their own kind. s1_out and s2_in are labelled 7 um apart on the top
edge, where the level above joins them.

The bypass takes the space that was left free. S1 stands at the left under the rfin wire, which runs along
its drain strap and takes it through one via stack, so rfin gains no wire of its own, and RGS1 stands on
top of S1 with its foot on S1's gate. The line leaves S1's source on met5, runs 1.6 um wide over the lower
tracks of the shared channel to the right edge, and climbs beside CF2 to S2, which sits under the rfout run
with RGS2 below it. S3, RGS3 and the bleed resistor RB stand on the shared channel where half the line's
length is reached, with S3's drain and RB's foot dropped onto the line on met5. Every port is labelled on an
edge:

.. list-table::
   :header-rows: 1

   * - Port
     - Where
   * - rfin
     - met4, left edge, on the wire over S1
   * - rfout
     - met5, right edge, on the run over S2
   * - lm_a, lm_b, s1_out, s2_in
     - top edge (met5 for lm_a and lm_b, met4 for s1_out and s2_in)
   * - vdd, vss, en, mute, byp, byp_n
     - met4, left edge, on each net's lowest track

Matching follows the schematic's units: M1, M2 and M3 are multi-finger devices of 5 um fingers with a dummy
device at each end (gate, source and drain on vss, which LVS drops), M3's replica is one two-finger device
beside M3 on the same gate pitch, the beta multiplier's pair and its eight K copies are interleaved unit by
unit with dummies, and the 25 uA pfet units stand in one row with the outputs spread along it. Every device
has its own guard ring on vss. The gate resistance of the RF devices is kept small by fingers of 5 um
contacted at both ends; the C-only extraction does not see it, and the noise post adds its hand estimate. The
planted fault replica_fingers draws M3's replica with three fingers, and lvs of lna_core catches it. Stage 1
has no replica to plant it on, because its DC-coupled loop sets its own current.

Extraction of each device kind
------------------------------

One-device cells of each kind were drawn by layout/trials.tcl and extracted with
`signoff extract layout/trials.toml`, to see how the extraction names and sizes each device against its
schematic line:

.. list-table::
   :header-rows: 1

   * - Schematic line
     - Extracted
   * - nfet_01v8 w=20 l=0.15 nf=4
     - four one-finger devices of w=5 l=0.15 with ad and pd from the drawn diffusion; netgen merges them
   * - pfet_01v8 w=40 l=2 nf=4
     - four devices of w=10 l=2; the body is the n-tap ring
   * - res_high_po_0p35, 0p69, 1p41 with l
     - the same fixed-width device with the same l and no w, head terminal first, the guard-ring net as body
   * - res_generic_po w=2 l=9.3
     - a two-terminal device with w and l; the generator's least length is 1.65 um
   * - cap_mim_m3_1 w=l=24.91
     - the top plate (capm, met4) first; the extraction adds 56 fF top to bottom and 15 fF bottom to substrate
       for a 25 um unit

Parasitics
----------

The extraction carries 9.5 pF of wiring capacitance (9.2 pF with the headers in long fingers, commit 5cec658),
of which about 3.8 pF is the MIM units' own top-to-bottom parasitic in parallel with each capacitor. Of the
2.4 pF that the bypass mode added with the headers in 5 um fingers, about half sits on the headers (top1 alone
has 0.68 pF, nearly all of it to vdd) and 0.21 pF on the line. At tt the amplifier around the extracted core
reads S21 15.65 dB against 16.74 dB on the schematic (1.09 dB), 14.03 against 15.87 dB at ss_hot and 16.03
against 16.70 dB at ff_cold, and S11 -7.66 against -12.71 dB at tt (`signoff sim signoff/lna_core.toml sp`,
with and without --schematic, on the working tree of 24 December 2026). S11 loses more than S21 because every
femtofarad on rfin and g1 counts at 4.2 GHz. On the drawing of commit 721dad4, removing the ground capacitance
of the MIM bottom plates on rfin, rfout, s2_in and fbb from the extracted netlist would have given back 0.65
dB of S21 at tt, and all the other RF nets together at most 0.45 dB, most of it the generators' own drain and
source metal. The first drawing, with the RF nets on the channels, lost 2.9 dB (doc/failures.rst).

What S1 costs at rfin
---------------------

S1 was first drawn alone on the drawing and circuits of commit 6db804d, against a copy of the schematic that
held only XS1 and XRGS1 with the line on vss, and then measured in the finished drawing against a copy with
S1 and RGS1 taken out of both layout and schematic. We read the added capacitance from the imaginary part of
Y11 of the sp deck, which a shunt element at the port adds to directly (copies of the working tree of 24
December 2026, each through `signoff extract signoff/lna_core.toml`):

.. list-table::
   :header-rows: 1

   * - Run (ss_cold, extracted)
     - S11, greatest
     - C at rfin, 4.2 GHz
   * - commit 6db804d
     - -6.28 dB
     - 401 fF
   * - commit 6db804d, S1 alone added
     - -6.00 dB
     - 436 fF
   * - finished drawing, S1 and RGS1 taken out
     - -6.08 dB
     - 407 fF
   * - finished drawing
     - -5.81 dB
     - 442 fF

S1 adds 35 fF either way. The device itself accounts for 26.4 fF on the schematic (the same pair of runs
with --schematic) and a little more as extracted, and the rest is its contacts, strap and gate (8.5 fF of
extracted wiring, 6.8 fF of it between the drain and source stripes to the line). This is over the 30 fF
that XS1's sizing assumed, and S11 at ss_cold misses -6 dB. Shortening the contacts and the met1 on S1's
stripes with the generator's coverage parameters brought the figure down to 31 fF, but then most of each 5 um
stripe reaches its metal through local interconnect or diffusion in series with the switch, which the C-only
extraction would not show, so it is not used. S1 is therefore 28 um (eight fingers of 3.5 um), about 25 fF
as drawn, and the line went from 3 um to 1.6 um. With both, S11 at ss_cold reads -5.89 dB, and -6.04 dB
with S1 taken out of that extraction, so the rest of the drawn mode takes about 0.2 dB of the margin
(doc/failures.rst, "Input match at ss_cold with the bypass mode").
