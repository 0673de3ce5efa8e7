# Logic: offset calibration takes 9,664 UI at the reset vote count

What failed: the model's budget for offset calibration is well under 5,000 UI. With CAL = 8 (256
decisions a vote) `tb_rx_logic_seq` measures 604 clk125 cycles, 9,664 UI (562 cycles, 8,992 UI,
before the vote was pipelined).

Cause: arithmetic, not a fault. A phase gives 8 decisions a word, so a 256-decision vote takes 32
words. Each slicer needs 7 compares (steps of 32 down to 1, then the final compare), each after 8
words of settling and 3 words of vote pipeline, and the "+" and "-" slicers of a phase run one
after the other: 2 x 7 x (32 + 8 + 3) = 602 words, plus the state changes. Both phases already run
at once. No schedule that keeps 256 votes a compare gets under 2 x 7 x 32 = 448 words (7,168 UI).

Open: CAL = 6 (64 votes) gives 2 x 7 x (8 + 8 + 3) = 266 words, 4,256 UI. Either the reset value of
CAL or the budget has to move. The logic follows the register map as fixed.
