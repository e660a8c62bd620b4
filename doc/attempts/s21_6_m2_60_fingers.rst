S21 attempt 6: M2 at 60 fingers
===============================

Change: M2 at 60 fingers, in the commit that also set stage 1 to 8.9 mA.
Judged on: S21 at ff_hot, schematic with its wire-load estimates, A1 from the op bench and the transient gain
from row function.
State: commit 84b061e made this change. The record names no commit for the runs.
Result: 11.08 dB at 4.2 GHz and 12.8 dB at 2.4 GHz at ff_hot, against 12 dB. A1 was 3.15 at 1 GHz against 4.64
at tt (op), and the transient gain at 2.4 GHz 12.79 dB at ff_hot, which meets its row.
Outcome: kept. The fast, short devices at low VDS have twice the output conductance of tt, so the row still
missed at ff_hot.
