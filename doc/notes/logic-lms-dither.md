# Logic: trained levels dither by up to 4 LSB at the reset decimation

What failed: `tb_rx_logic_seq`, case "levels at +-cursor +-h1 within 3 LSB" (listed miss, kept).
With the reset LMS register (8 matches an update, 64 coarse updates of 4 codes, 64 fine updates of
1 code), a behavioural quad with 150 mV cursor, 40 mV h1, 2 mV rms noise, a 40 ns code delay and
two bytes of demux delay gives levels (75 -42) (44 -72) (79 -45) (46 -79) against (76 -44) (44 -76)
(76 -44) (44 -76) with the bench's default seed. With `+seed=2` the levels are (77 -47) (45 -74)
(77 -44) (45 -74) and the case passes. Before the vote was pipelined (note logic-timing-depth) the
default seed gave (76 -41) (43 -76) (75 -43) (47 -72).

Cause: an update comes about every four words (a pattern is 1 in 4 of a phase's 8 bits), while a
code change reaches the counted decisions about ten words later (DAC, demux, gearbox, word register
and the vote's pipeline). The loop therefore acts on decisions two to three updates old, and
sign-sign LMS with a delay of d updates circles its target by about d + 1 steps. The threshold, a
midpoint, moves by half of that.

What works: at 32 matches an update (LMS = 0x40400514) the same bench trains all levels within 2
LSB on both seeds, in 8,314 clk125 cycles (133,024 UI) instead of 2,264 (36,224 UI). A hold-off
after each update would remove the delay at a similar cost in time. Neither is done: the register
defaults and the update rule are fixed by the interface, and the training time budget is 60,000 UI.

Open: choose the reset decimation (or a hold-off) against the model's training budget.
