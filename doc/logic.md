# Logic section (draft for the datasheet)

## 8 Logic (rtl/)

The logic takes the slicers' decisions as 16-bit words, finds each slicer's offset trim, locks a
PRBS7 checker to the incoming data, trains the four data levels of the unrolled tap and then runs
the lane with thresholds at the level midpoints while counting checker errors. Firmware sees it
through an APB3 register port. Everything runs on clk125 except the gearbox, which makes clk125
from ck250 with its flop `ph`. The gearbox's word changes on the falling clk125 edge and is
registered on the rising edge before any other use, so every path inside has a whole 8 ns period.

In a word, odd bits are phase-0 decisions and even bits phase-180 decisions, and the previous bit
of bit k is bit k-1 (bit 15 of the previous word for bit 0). Slicer 0 is A0+ and slicer 1 is A0-
(phase 0), slicer 2 is A1+ and slicer 3 is A1- (phase 180). A "+" slicer is the one selected after
a 1.

Table 8.1 lists the modules, one a file.

| module | function |
|---|---|
| rx_logic | top: gearbox, word register, codes and lane pins |
| rx_gearbox | 8:16 stage and clk125 (release 1, unchanged) |
| rx_regs | APB3 register file |
| rx_seq | state machine with time-outs and failure cause |
| rx_prbs7_chk | self-seeding PRBS7 checker, free-running reference, error and bit counts |
| rx_vote | majority of 2^n selected decisions of one phase, shared by the two engines below |
| rx_offset_cal | bisection of one phase's two trims |
| rx_lms | sign-sign LMS of one phase's four levels |

### 8.1 Ports

Table 8.2 gives the ports of rx_logic.

| port | dir | width | function |
|---|---|---|---|
| ck250 | in | 1 | 250 MHz from the divider; rxd changes mid-way between its rising edges |
| rst_n | in | 1 | asynchronous reset, active low |
| rxd | in | 8 | decisions, rxd[0] earliest; even bits phase 180, odd bits phase 0 |
| clk125 | out | 1 | ck250 / 2; the APB port runs on it |
| psel, penable, pwrite | in | 1 | APB3 control |
| paddr | in | 8 | byte address, word aligned |
| pwdata | in | 32 | write data |
| prdata | out | 32 | read data (0 outside a read) |
| pready | out | 1 | always 1 |
| pslverr | out | 1 | 1 for an unmapped or unaligned address |
| ctle_cal | out | 1 | rx_lane cal |
| ctle_code | out | 3 | rx_lane c2 c1 c0 |
| th0_code .. th3_code | out | 9 | rx_lane s0code .. s3code, two's complement |
| f0en, f0val, f1en, f1val | out | 1 | rx_lane force pins |
| word | out | 16 | the gearbox's word |

All outputs to the lane are flop outputs. Note that a simulation must give rst_n a falling edge
(start it high or unknown), because clk125 does not run during reset and the clk125 flops reset on
that edge.

### 8.2 Registers

Table 8.3 gives the register map. Registers are 32 bits wide on clk125. Unlisted bits read 0 and
ignore writes. An unmapped or unaligned address answers with pslverr and reads 0.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0 | [0] start (write 1 runs the sequence from its reset state; reads 0), [1] trim_ovr, [2] th_ovr, [3] force_ovr, [4] cal_ovr |
| 0x04 | STATUS | ro | 0 | [2:0] state, [3] done, [4] failed, [11:8] cause, [12] locked, [13] clip, [19:16] slicers whose trim ended at a range end |
| 0x08 | CTLE | rw | 4 | [2:0] CTLE code |
| 0x0C | MARGIN | rw | 0 | [8:0] signed offset added to all four codes in data mode |
| 0x10..0x1C | TRIM0..TRIM3 | rw | 0 | [8:0] signed trim; reads the trim in use, a write is used when trim_ovr is set |
| 0x20..0x2C | TH0..TH3 | rw | 0 | [8:0] signed threshold; reads the threshold in use, a write is used when th_ovr is set |
| 0x30..0x3C | LEVEL0..LEVEL3 | ro | 0 | [8:0] first level, [24:16] second level |
| 0x40 | ERRORS | ro, write clears | 0 | saturating checker error count (data mode) |
| 0x44 | BITS | ro, write clears | 0 | saturating checked-bit count (data mode) |
| 0x48 | CAL_TIMEOUT | rw | 0x004000 | [23:0] clk125 cycles |
| 0x4C | LOCK_TIMEOUT | rw | 0x004000 | [23:0] clk125 cycles |
| 0x50 | TRAIN_TIMEOUT | rw | 0x040000 | [23:0] clk125 cycles |
| 0x54 | LMS | rw | 0x0416A33F | [3:0] coarse step, [7:4] fine step, [11:8] log2 matches an update, [15:12] hold-off in clk125 cycles, [23:16] coarse updates, [31:24] log2 fine updates (7 and above mean 128) |
| 0x58 | CAL | rw | 8 | [3:0] log2 decisions a vote |
| 0x5C | FORCE | rw | 0 | [0] f0en, [1] f0val, [2] f1en, [3] f1val, [4] cal |
| 0x60 | ID | ro | 0x4C560002 | |

The first level of slicer 0 is that of pattern (1,1) and its second that of (1,0). Slicer 1
holds (0,1) and (0,0), and slicers 2 and 3 likewise for phase 180. A write to ERRORS or BITS clears
both counters, and so does a start. A start also clears the trims, levels, cause, range-end
marks and clip, but no configuration register.

The override bits act at once on the lane pins. With trim_ovr set at start the sequence skips
offset calibration, and with th_ovr set it skips training. The force_ovr bit drives the four force
pins from FORCE[3:0], and cal_ovr drives ctle_cal from FORCE[4], in every state.

### 8.3 Sequence

A start leads through the states of Table 8.4. A time-out counts clk125 cycles from the entry of
its state, and its limit is read on that entry.

| state | code | lane pins | ends |
|---|---|---|---|
| idle | 0 | no forcing, codes = trim + threshold + margin | on start |
| offset cal | 1 | ctle_cal = 1, both phases forced, codes = trims | all four trims found |
| lock | 2 | no forcing, codes = trims | checker locked |
| train | 3 | both phases forced, trained slicer at trim + level | all eight levels trained |
| data | 4 | no forcing, codes = trim + threshold + margin | on start |
| failed | 7 | as in idle | on start |

Offset calibration runs both phases at once, the "+" slicer of each first. Each slicer's trim is
found by bisection over -64..63: steps of 32 down to 1 from 0, then a final compare that lowers an
odd result by one when the decision is 0. Every compare drops 8 words while the DAC settles, then
takes the majority of 2^CAL decisions of its phase (a tie reads 0). A decision of 1 raises the
trim. A trim that ends at -64 or 63 marks its slicer in STATUS[19:16]. All four slicers are
calibrated before the sequence fails on a mark, so that firmware sees each slicer at the range end.

The checker predicts every bit from the two received bits 7 and 6 places before it. It locks
after 32 correct predictions in a row when the last 7 bits are not all zero and the 32-bit window
holds at least 8 transitions. The first three words of the lock state are not looked at, because
they were decided before it. At lock its reference takes the last 7 received bits and then runs
free. It never re-seeds, because training forces slicers and their decisions are not data. A single
wrong bit in data mode counts as one error.

Training runs each phase on its own. In turn, the "+" slicer trains (1,1) and then (1,0), and the
"-" slicer (0,1) and then (0,0), with the pattern (previous, current) taken from the checker's
reference. A matching decision votes +1 when it is 1 and -1 otherwise. After 2^LMS[11:8] matches
the level moves by one step in the sign of the vote, and not at all on a tie. Matches past that
count in the same word are dropped. Every update, and every change of pattern or step, restarts the
vote, and no match is counted for the next LMS[15:12] cycles, so that each vote sees only decisions
made at the new code. The coarse updates use the coarse step and the fine updates the fine step,
and every level starts at 0.

The fine stage first moves the level by the fine step until its vote ties or reverses, or for at
most 7 updates. It then has 2^LMS[31:24] more updates, during which the trained slicer sits at the
level plus a dither of -8..7 codes, which takes each value once in 16 updates in bit-reversed order (update k
uses the reverse of k[3:0], minus 8). Each fine update also waits 0..3 cycles beyond the hold-off,
from an 8-bit LFSR (x^8 + x^6 + x^5 + x^4 + 1). At the end of the stage the level becomes the mean
of the dithered codes at which its fine votes were taken, rounded to the nearest code. A threshold
is the midpoint of its slicer's two levels, rounded down. A step that would take trim + level outside -256..255 stops training with cause 6
and sets clip. Note that a dithered code beyond the range is driven saturated and also sets clip.

Table 8.5 lists the failure causes.

| cause | meaning |
|---|---|
| 1 | offset calibration time-out |
| 2 | a trim ended at -64 or 63 (slicers in STATUS[19:16]) |
| 3 | lock time-out, no window with 8 transitions seen |
| 4 | lock time-out with transitions |
| 5 | training time-out |
| 6 | a level step would take its code out of range |

A code is sat9 of its sum, which saturates to -256..255 and sets the sticky clip bit. Codes in
data mode are formed one slicer a clk125 cycle in two stages, so a register write reaches all four
within five cycles.

The vote behind both engines is a three-stage pipeline, and its result comes three words after its
last word. Both engines wait for it and restart the vote before counting again.

### 8.4 Timing of the sequence

With the reset registers on the behavioural quad of `tb_rx_logic_seq` (150 mV cursor, 40 mV h1,
2 mV rms noise, 40 ns code delay, seed 1), offset calibration takes 604 clk125 cycles (9,664 UI),
lock 7 cycles and training 2,864 cycles (45,824 UI). Calibration is bound by the vote: 14 compares
of 32 words, 8 settling words and 3 words of vote pipeline each. CAL = 6 would take about 4,300 UI.

The reset LMS register is chosen as follows. The hold-off of 10 cycles (80 ns) covers the code
flop, 50 ns of DAC settling, the demux, the gearbox and the word register. An update then costs
about 17 cycles, of which the 8 matches take about 4 words. The coarse stage (22 updates of 15
codes) reaches 330 codes, so that a level beyond full scale ends at the range end from any trim.
The fine stage has up to 7 updates of 3 codes to cover the coarse stage's last step, and then 16
updates that average the dither. The levels of the run above are (79 -44) (46 -74) (77 -43)
(46 -74) against (76 -44) (44 -76) (76 -44) (44 -76). Without the first part of the fine stage,
the way from the coarse end point weighed on the mean and these levels were up to 5 LSB off.
Without the hold-off, at the first reset register (0x40400314), a level change reached the
counted decisions two to three updates late and the levels circled their targets by up to 4 LSB.

The dither is there because a sign-sign level is a median. Where h2 and h3 split a pattern's
values into two pairs, every level between the pairs is a median. On the logic bench's typical
link (h2 = -15 mV, h3 = 5 mV) that zone is 20 mV (8 codes) wide, and without the dither the
thresholds lay up to 10 mV from +-h1. With a dither as wide as the values' spread, the fraction of
ones in a vote falls linearly with the level, and the walk centres on the values' mean. The dither
covers values within 8 codes (20 mV) of the level, so h2 and h3 larger than that in sum are again
trained towards a median. The LFSR wait is needed because with a fixed wait the vote windows fall
on a short cycle of PRBS7 positions, and the walk then sticks at one edge of the zone.

### 8.5 Size

`make rtl-lint` synthesises rx_logic with Yosys (generic cells, no latch) to 6,124 cells, 814 of
them flip-flops. The fine-stage mean, dither, arrival test and LFSR added 932 cells and 60
flip-flops. The register file is about 1,100 cells, the checker about 700 and each phase's vote
about 560. Before the LMS hold-off was added (55 cells, 12 flip-flops), the logic mapped to
the kit's sky130_fd_sc_hd cells at tt in 4,170 cells and 41,100 um2; that mapping has not been
run again. Timing is judged by the flow, which is not run here.

### 8.6 Verification

Table 8.6 gives the benches of the logic and their results.

| command | bench | result |
|---|---|---|
| `make rtl-lint` | Verilator -Wall lint, Verilator C++ generation, Yosys synthesis | clean, no waiver; 6,124 cells, no latch |
| `make logic-reset` | tb_rx_logic_reset: every register's reset value, no unknown output over about 1,000 cycles of PRBS7 on rxd, a reset in the middle of calibration | 11 passed, 0 failed |
| `make logic-units` | tb_rx_prbs7_chk: lock, reference, one error counted once, idle and stuck inputs, saturation | 11 passed, 0 failed |
| `make logic-units` | tb_rx_logic_seq: the sequence on a behavioural quad, every failure cause, overrides, margin, counters, votes shorter than a word | 21 passed, 0 failed |
| `build/bin/logic_bench` | the Verilated logic around the link model, each case of tests/cases/logic, then the reset bench | 10 passed, 1 failed |

Note that the case "short votes still reach an error-free data mode" (LMS 0x06400114, CAL 1: 2
matches an update, no hold-off) passes on a wide eye only. Its levels are (105 -16) (78 -40)
(75 -47) (21 -101) against (76 -44) (44 -76), and in a run without the bench's read of these
levels it ended with 14 checker errors in 1,000 cycles. The dithered fine stage needs the
hold-off, and its behaviour without one has not been traced.

The logic bench runs from the project's root after `make tools`, and Table 8.7 gives the trained
thresholds of the four cases that train. These cases reach data mode 54,816 to 56,336 UI after
start. One check misses. In ctle_offset, slicers 0 and 2 lie one code (2.5 mV) below 50 mV, where
the tolerance of 2 mV is less than a code.

| case | thresholds (mV) | target (mV) | tolerance (mV) |
|---|---|---|---|
| train_ok | 40, -37.5, 40, -40 | +-40 | 3.75 |
| mid_run | 42.5, -37.5, 42.5, -37.5 | +-40 | 3.75 |
| cal_far_end_sending | 42.5, -37.5, 40, -40 | +-40 | 3.75 |
| ctle_offset | 47.5, -30, 47.5, -30 | 50, -30 | 2 |
