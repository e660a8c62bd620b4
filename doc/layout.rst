Layout
======

lna_core is drawn by layout/lna_core.tcl in Magic from the kit's device generators, and `make layout` writes
build/layout/lna_core.gds and runs signoff/lna_core.toml on it: the kit's KLayout DRC deck and Magic's full
rules, netgen LVS against the schematic, and the C-only extraction that every bench of signoff/lna.toml then
simulates. The midpoint inductor is not drawn; lm_a and lm_b come out on met5 at the top edge.

.. image:: layout.png

The core is 1.95e5 um2. Stage 1 stands as one column at the upper left, from the bottom: CIN (eight 30 um
units, rfin on its bottom-plate bus to the left edge), M1, the damping resistor, M2 and the four RD1 strips,
with RF1 beside M1 from the g1 bus to s1_out. Stage 2 is one row to its right with its arrays above it (CC,
COUT and CF2, each with the plate that can take it toward the row), and rfout leaves on met5 at the right edge.
The RF nets run point to point on the upper metals. The bias core and the distribution fill the lower rows,
behind a p+ substrate tie, with their nets on met4 tracks in channels under each row and met3 trunks at the left
edge. s1_out and s2_in are labelled 7 um apart on the top edge, where the level above joins them.

Matching follows the schematic's units: M1, M2 and M3 are multi-finger devices of 5 um fingers with a dummy
device at each end (gate, source and drain on vss, which LVS drops), M3's replica is one two-finger device beside
M3 on the same gate pitch, the beta multiplier's pair and its eight K copies are interleaved unit by unit with
dummies, and the 25 uA pfet units stand in one row with the outputs spread along it. Every device has its own
guard ring on vss. The gate resistance of the RF devices is kept small by fingers of 5 um contacted at both
ends; the C-only extraction does not see it, and the noise post adds its hand estimate. The planted fault
replica_fingers draws M3's replica with three fingers, and lvs of lna_core catches it. Stage 1 has no replica
to plant it on, because its DC-coupled loop sets its own current.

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

The extraction carries 7.1 pF of wiring capacitance, of which about 3.8 pF is the MIM units' own
top-to-bottom parasitic in parallel with each capacitor. At tt the amplifier around the extracted core reads
S21 16.04 dB against 16.99 dB on the schematic (0.95 dB), 14.54 against 16.17 dB at ss_hot and 16.61 against
17.20 dB at ff_cold (`signoff sim signoff/lna_core.toml sp`, with and without --schematic, commit 721dad4).
S11 loses more, -7.67 against -12.30 dB at tt, because every femtofarad on rfin and g1 counts at 4.2 GHz.
Removing the ground capacitance of the MIM bottom plates on rfin, rfout, s2_in and fbb from the extracted
netlist would give back 0.65 dB of S21 at tt, and all the other RF nets together at most 0.45 dB, most of it
the generators' own drain and source metal. The first drawing, with the RF nets on the channels, lost 2.9 dB
(doc/failures.rst).
