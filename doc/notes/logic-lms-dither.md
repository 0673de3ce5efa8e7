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
