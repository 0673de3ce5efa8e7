# Logic: trained levels dither by up to 4 LSB at the reset decimation

What failed: `tb_rx_logic_seq`, case "levels at +-cursor +-h1 within 3 LSB" (listed miss, kept).
With the first reset LMS register (0x40400314: 8 matches an update, 64 coarse updates of 4 codes,
64 fine updates of 1 code), a behavioural quad with 150 mV cursor, 40 mV h1, 2 mV rms noise, a
40 ns code delay and two bytes of demux delay gave levels (75 -42) (44 -72) (79 -45) (46 -79)
against (76 -44) (44 -76) (76 -44) (44 -76) with the bench's default seed. On the logic bench
around the link model the thresholds of train_ok, mid_run, cal_far_end_sending and ctle_offset
came out 5 to 7.5 mV off.

Cause: an update came about every four words (a pattern is 1 in 4 of a phase's 8 bits), while a
code change reaches the counted decisions about ten words later (DAC, demux, gearbox, word register
and the vote's pipeline). The loop therefore acted on decisions two to three updates old, and
sign-sign LMS with a delay of d updates circles its target by about d + 1 steps.

Fix: every update now restarts the vote, which drops the words still in its pipeline, and the LMS
engine then counts nothing for a hold-off of LMS[15:12] clk125 cycles. The reset hold-off is 10
cycles (80 ns): the code flop, 50 ns of DAC settling, the demux, the gearbox and the word register.
The reset register is 0x1416A31F. The coarse stage is 22 updates of 15 codes, so that a level can
reach 330 codes and a level beyond full scale still ends at the range end from any trim (the
logic bench's level_beyond case failed to fail with a reach of 144 codes). The fine stage is 20
updates of 1 code, and 8 matches make an update.

Result: the coarse stage now alternates between two codes around its target and the fine stage
moves one code at a time, with no circling. On the logic bench (`build/bin/logic_bench`, seed 7)
the bring-up takes 54,512 UI, of which training is about 44,400 UI. In `tb_rx_logic_seq` the case
above now passes, with levels (77 -42) (44 -75) (77 -43) (44 -75) after 2,780 cycles (44,480 UI)
of training.

Open: the thresholds of train_ok, mid_run, cal_far_end_sending and ctle_offset are still 5 to
10 mV off, and that error has a second cause. With h2 = -15 mV and h3 = 5 mV the four values
behind a pattern such as (1,1) are 270, 280, 300 and 310 mV, so every level between 280 and
300 mV is a median of them. A sign-sign vote has no preferred value in that 20 mV (8 LSB) zone,
and the fine stage wanders in it. Traced on train_ok, level (1,1) of slicer 0 moved between 117
and 120 and level (1,0) from -89 to -82 during the fine stage. No choice of decimation, steps or
hold-off removes this. The level patterns or the threshold rule would have to change (for example
patterns that include the bit before the previous one, or the mean of the fine-stage levels), and
those are fixed by the interface.

## The median zone

What failed: the thresholds of train_ok, mid_run, cal_far_end_sending and ctle_offset on the logic
bench (design review R9), as described under Open above.

Cause: besides the median zone itself, the fine stage did not walk in it. The mean of 128 fine
levels, tried with a probe around the Verilated logic and the link model (seeds 1 to 10, not a
project bench), still sat at one edge of the zone, for example (0,1) at 89 against a mean of 85.
The vote windows started at fixed intervals and so fell on a short cycle of PRBS7 positions, whose
h2 and h3 bits were not balanced. A plain mean of the fine levels also kept most of the start
point, because 16 to 32 updates of 1 code are short against an 8-code zone.

Fix: the level kept is the mean of the fine stage, over 2^LMS[31:24] updates (reset 16). During
those updates the forced slicer sits at the level plus a dither of -8..7 codes, one value for each
update in bit-reversed order, so that a vote weighs each value by its distance and the walk
centres on the mean of the values within 8 codes. The mean is taken of these dithered codes,
which removes the dither's own half-code offset. Each fine update also waits 0..3 cycles more than
the hold-off, taken from an 8-bit LFSR, to break the cycle of vote windows. The averaged updates
begin once the fine walk has arrived (its first tie or reversal, or 7 updates), because the way
from the coarse end point otherwise weighed on a 16-update mean: without that, the levels of
`tb_rx_logic_seq` were (81 -40) (41 -74) (79 -44) (45 -76) against (76 -44) (44 -76) and its case
"levels at +-cursor +-h1 within 3 LSB" failed. The fine step is 3 codes and the reset LMS register
is 0x0416A33F.

Result: on the logic bench (`build/bin/logic_bench`, seed 7) train_ok, mid_run and
cal_far_end_sending now pass, and the bring-up takes 54,816 to 56,336 UI. In ctle_offset slicers 0
and 2 still come out at 47.5 mV against 50 +- 2 mV, one code low, and that tolerance is less than
one code (2.5 mV). In the probe over seeds 1 to 8 with fine steps of 3 codes, 2 of 32 thresholds
were 2 codes off at 0 mV of CTLE offset, and 29 of 32 missed the 2 mV tolerance at 10 mV, by up to
three codes. A longer mean would help, but 32 averaged updates take the bring-up past 70,000 UI.

Open: with no hold-off and 2 matches an update (the case "short votes still reach an error-free
data mode" of `tb_rx_logic_seq`), the dithered fine stage ends far from its targets, at (105 -16)
(78 -40) (75 -47) (21 -101) against (76 -44) (44 -76). The case checks only the data-mode errors.
It failed with 14 errors in one run and passed in the next, which differed only in a few register
reads that move the LFSR's timing. The cause has not been traced.
