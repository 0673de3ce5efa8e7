# Logic: rx_logic synthesises to 5,137 cells against a target of 2,500

What failed: `make rtl-lint` prints cells = 5137 and flip-flops = 742 (Yosys generic cells).

Cause: the register map alone is about 1,100 cells, because about 350 readable bits each take an
AND and an OR in the read multiplexer (760 cells measured with the read path removed) on top of 199
register flops. The checker's two saturating 32-bit counters and its two popcounts take about 700.
Votes of up to 2^15 decisions need 16-bit remaining counts and 17-bit tallies in each phase, and
their pipeline for timing adds 49 flops a phase (about 560 cells each).

Mapped to the kit's sky130_fd_sc_hd cells at tt (`synth -top rx_logic; dfflibmap -liberty LIB; abc
-liberty LIB; stat -liberty LIB` with LIB the kit's sky130_fd_sc_hd__tt_025C_1v80.lib) the design
is 4,170 cells and 41,100 um2.

What was done: the calibration and training engines of a phase share one vote (5,908 cells before,
5,186 after). Data-mode codes are computed one slicer a cycle, with the threshold midpoints formed
once in the read path and once in the code path instead of once a slicer (4,887 after). The
time-outs count down from a limit loaded on entry instead of comparing a timer with the limit
(4,777). The pipeline of the note logic-timing-depth then added 124 flip-flops (5,137). Per block,
from Yosys with the hierarchy kept (`read_slang --keep-hierarchy`): rx_regs 1,082, rx_prbs7_chk
696, rx_vote 2 x 557, rx_lms 2 x 428, rx_seq 320, rx_offset_cal 2 x 163, rx_logic's own code path
and pins 888, rx_gearbox 26.

Open: 2,500 is not reachable with this register map and these vote widths. Narrower counts or fewer
readable registers would be a change to the interface.
