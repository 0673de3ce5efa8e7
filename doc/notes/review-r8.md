# Review R8: thresholds trained at one temperature and run at another

In data mode the logic holds its four threshold codes (trim plus the midpoint of two trained
levels), and nothing retrains them until the driver runs again. A held code becomes a threshold in
mV through the DAC's step and the slicer's threshold gain, while the signal follows the CTLE. The
DAC's full scale is IREF times a replica of the CTLE load (design review R1), so its step follows
the load resistor. The CTLE's DC gain, gm RL / (1 + gm Rs / 2), leans towards the resistor ratio
2 RL / Rs, and only its boost at the high codes, where the MIM capacitors bypass Rs, follows gm.

## Block data over temperature

The block benches were run at each process corner (its own supply and its resistor and capacitor
corner) at -40, 0, 27, 75 and 125 C. The next table gives the two ends. The DAC step is the
rx_thdac step over codes -16 to +16, the threshold gain the slicer's (from the staircases at codes
0 and +16), and their product the LSB at the slicer input that the model uses. Cursor and h1 are
those of the symbol response at the slicer input at CTLE code 7, the code that the driver keeps in
every case below.

| process | temperature (C) | DAC step (mV) | threshold gain | LSB at the slicer (mV) | code 7 cursor / h1 (mV) |
|---|---|---|---|---|---|
| tt, 1.80 V | -40 | 2.383 | 1.208 | 2.878 | 298.0 / -13.9 |
| tt, 1.80 V | 125 | 2.627 | 1.045 | 2.746 | 279.8 / 10.8 |
| ss, 1.71 V, res and cap high | -40 | 2.644 | 1.168 | 3.088 | 373.5 / -5.5 |
| ss, 1.71 V, res and cap high | 125 | 2.934 | 0.894 | 2.622 | 344.4 / 31.6 |
| ff, 1.89 V, res and cap low | -40 | 2.066 | 1.180 | 2.438 | 221.4 / -8.1 |
| ff, 1.89 V, res and cap low | 125 | 2.274 | 1.087 | 2.470 | 209.7 / 6.8 |

From -40 to 125 C the DAC step rises 10 to 11% at every process, as the load resistor does. The
slicer's threshold gain falls 8% at ff, 13.5% at tt and 23.5% at ss, so the step at the slicer
input falls 4.6% at tt and 15% at ss and rises 1.3% at ff. The cursor at code 7 falls 5 to 8%, and
h1 at code 7 rises by 15, 25 and 37 mV at ff, tt and ss, because the CTLE's bandwidth falls when
hot. At code 0 the cursor moves by less than 6%. The drift of a held threshold is therefore
mostly h1 of the chosen code, and only a little the DAC.

## How it was run

`make model-temperature` (Makefile, last block) runs three steps for each process corner:

1. `build/bin/model_temperature config build/temperature` writes build/temperature/temperature.toml,
   which includes signoff/luavel.toml and adds a bench `blocks` (command build/bin/blocks, with the
   model bench's cells, so the quad is the extracted one).
2. `signoff sim build/temperature/temperature.toml blocks --corner P --at temp=-40,0,27,75,125 -j 1
   --out build/temperature/P` makes the block data, and `--at temp` replaces only the locked
   corner's temperature.
3. `build/bin/model_temperature run --process P channel/channel.spice
   build/temperature/P/spec/blocks/P_temp_*/blocks` writes build/temperature/P.md.

At each training temperature the link model is built on that temperature's block data with Rj of
0.01 UI, DCD of 0.02 UI and the block data's noise, and the Verilated logic and the C driver are
run on it as in the model bench: `luavel_init`, then `luavel_sweep`, which brings the logic up at
every CTLE code and keeps the code with the widest checker margin (the rule of that run; the
driver now keeps the code with the largest smaller side, min(high, -low)). The trained case then runs
1e6 UI for the eye and the checker, and the driver's `luavel_margin` sweeps the MARGIN register.
The block data are then swapped (`Link::set_blocks`) to every other temperature, nearest first,
and the same is measured with the codes held. The program stops if a code moves in data mode. From
each end the other end comes last, and the driver's `luavel_sweep` is run again there (the
retrain). The link samples at the peak of the running temperature's symbol response, that is, the
clock recovery outside the slice is taken to follow the data. The clock buffer's own delay grows by
18 ps at tt over the range, and a clock phase held fixed was not run.

The tables below come from one run of `make model-temperature` on commit 8425abd with the files of
this change added, on a machine shared with other work and with make pinned to three cores
(`taskset -c 5,6,7`). The block benches ran up to nine decks side by side and took 1.7 to 2.6 CPU
minutes a temperature (15 runs, 32 CPU minutes in all), and the model took 146, 144 and 157 CPU s
at tt, ss and ff. The whole target took 22 minutes (39 CPU minutes).

## Results

The cases that the review asks for, trained at one end and run at the other at fixed thresholds
and after the driver's retrain, are given in the next table. The checker margin is the MARGIN
offset range without checker errors (20,000 bits a step) in mV at the running temperature's LSB.
The drift is the larger loss of its two sides against the case trained at the running
temperature. No case counted a checker error in its 1,000,048 bits.

| process | trained (C) | run (C) | thresholds | CTLE code | hmargin (UI) | eye height (mV) | checker margin (mV) | drift (mV) | h1 threshold / h1 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | -40 | trained | 7 | 0.699 | 498.4 | -244.6 .. +241.7 | | -12.2 / -13.9 |
| tt | -40 | 125 | held | 7 | 0.706 | 424.9 | -219.7 .. +203.2 | 24.7 | -11.7 / 10.8 |
| tt | -40 | 125 | retrained | 7 | 0.713 | 459.4 | -227.9 .. +227.9 | | 7.6 / 10.8 |
| tt | 125 | 125 | trained | 7 | 0.711 | 459.2 | -225.2 .. +227.9 | | 9.6 / 10.8 |
| tt | 125 | -40 | held | 7 | 0.708 | 455.1 | -221.6 .. +224.5 | 23.0 | 10.1 / -13.9 |
| tt | 125 | -40 | retrained | 7 | 0.700 | 499.4 | -244.6 .. +238.9 | | -16.5 / -13.9 |
| ss | -40 | -40 | trained | 7 | 0.687 | 613.3 | -305.7 .. +290.3 | | -9.3 / -5.5 |
| ss | -40 | 125 | held | 7 | 0.718 | 508.5 | -262.2 .. +243.8 | **39.3** | -7.9 / 31.6 |
| ss | -40 | 125 | retrained | 7 | 0.728 | 577.0 | -280.6 .. +283.2 | | 29.5 / 31.6 |
| ss | 125 | 125 | trained | 7 | 0.736 | 570.8 | -280.6 .. +283.2 | | 29.5 / 31.6 |
| ss | 125 | -40 | held | 7 | 0.687 | 539.2 | -256.3 .. +259.4 | **49.4** | 34.7 / -5.5 |
| ss | 125 | -40 | retrained | 7 | 0.690 | 616.3 | -299.6 .. +296.5 | | -10.0 / -5.5 |
| ff | -40 | -40 | trained | 7 | 0.751 | 377.4 | -190.2 .. +190.2 | | -5.5 / -8.1 |
| ff | -40 | 125 | held | 7 | 0.755 | 332.0 | -168.0 .. +170.5 | 9.9 | -5.6 / 6.8 |
| ff | -40 | 125 | retrained | 7 | 0.747 | 354.1 | -180.3 .. +177.9 | | 6.2 / 6.8 |
| ff | 125 | 125 | trained | 7 | 0.753 | 357.0 | -177.9 .. +180.3 | | 5.6 / 6.8 |
| ff | 125 | -40 | held | 7 | 0.753 | 354.2 | -178.0 .. +178.0 | 12.2 | 5.5 / -8.1 |
| ff | 125 | -40 | retrained | 7 | 0.753 | 379.8 | -192.6 .. +190.2 | | -6.1 / -8.1 |

The held h1 threshold stays where it was trained while the signal's h1 moves by 25 mV at tt and
37 mV at ss, which is the size that the review estimated. Held over the whole range, the eye at ss
is 69 and 77 mV lower than after the retrain. hmargin hardly moves (0.678 UI is the least of every
held case), because a threshold 25 to 40 mV off moves the eye's crossings little against a cursor
of 280 to 370 mV. The driver's sweep took 3.1 to 4.5 ms of link time (ff to ss), and the link
carries no data while it runs.

The largest drift at each step tested, from all the held cases (two at each step and process), is
given in the next table.

| step (C) | tt (mV) | ss (mV) | ff (mV) |
|---|---|---|---|
| 27 | 8.3 | 11.8 | 4.9 |
| 40 | 8.6 | 12.4 | 0.0 |
| 48 | 8.3 | 14.3 | 4.8 |
| 50 | 13.7 | 13.5 | 7.3 |
| 67 | 8.6 | 24.7 | 4.9 |
| 75 | 8.5 | 26.6 | 7.4 |
| 98 | 19.5 | 22.9 | 9.7 |
| 115 | 14.4 | **40.1** | 7.3 |
| 125 | 19.8 | **35.4** | 14.7 |
| 165 | 24.7 | **49.4** | 12.2 |

The checker margin has a resolution of one LSB (about 2.8 mV), and two bring-ups at the same
temperature from different seeds (the trained and the retrained case at each end) differ by up to
6.2 mV a side (ss at -40 C).

## The criterion and the retrain step

A held case stands when the checker counts no error over its run, hmargin is at least 0.3 UI (the
row hmargin), each side of the checker margin keeps 35 mV, and neither side has lost more than
34.5 mV against the case trained at the running temperature. The 35 mV is the 15 mV of the
residual offset row and the 20 mV of overdrive at which the decision-time row is held, because the
block data carry no mismatch and the model's slicer decides any sign at once. The 34.5 mV is what
the plan's 80 mVd a side leaves for drift after 15 mV of residual offset, 20 mV of overdrive and
7 sigma of 1.5 mV of noise. `luavel::model::retrain_step` (model/temperature.cpp) takes the largest
tested step below which every held case stands. Its tests are in
model/tests/test_model_temperature.cpp.

Every held case at tt and ff stands, up to the whole range (165 C). At ss the first miss is at a
step of 115 C (trained at 75 C, run at -40 C, 40.1 mV lost), and a step of 125 C misses too
(35.4 mV). Every step up to 98 C stands (22.9 mV at most), so the driver must retrain after a
temperature change of more than 98 C. A bring-up at 27 C covers the whole range at every process,
because its largest steps (98 C up and 67 C down) stand at ss too. No held case missed a binding
row of the specification: the miss at ss is the drift allowance of the plan's vertical budget. Its
cause is h1 of code 7 at ss, which rises by 37 mV from -40 to 125 C while the held threshold stays,
together with the 15% fall of the step at the slicer input. The fix is the one that the plan
gives, a retrain by the driver after the step above.

## What the model leaves out

- Mismatch. The block data are without mismatch, so a slicer's offset and its drift with
  temperature are those of the symmetric quad. The offset bench's ten mismatch samples were run at
  the locked corners only, and the drift of a trimmed offset over temperature is not known.
- The clock phase. Sampling follows the symbol response's peak at each temperature. A fixed phase
  moves by the clock buffer's delay change less that of the data path.
- The slicer's noise is an estimate (0.55 mV) at every temperature, and the supply is fixed at each
  process corner's value.
- Steps between those tested (between 98 and 115 C at ss) were not run. The finer steps would need
  block data at more temperatures (about 2 CPU minutes each).

## Text for the datasheet

For section 9 (Training and bring-up), a subsection on temperature:

> The threshold codes are held in data mode. Their DAC step follows the CTLE's load resistor
> (+10% from -40 to 125 C), while the slicer's threshold gain falls with temperature and h1 of
> the chosen CTLE code rises as the CTLE's bandwidth falls. The model was brought up by the driver
> on the block data of one temperature, run on that of another with the codes held, and retrained,
> at tt, ss and ff and at -40, 0, 27, 75 and 125 C (`make model-temperature`; Table 9.x). With
> the codes held from one end of the range to the other, the checker counted no error in 1e6 UI
> and hmargin stayed at 0.687 UI or more, but at ss the checker margin lost up to 49 mV a side,
> more than the 34.5 mV that the vertical budget leaves for drift. Every step of 98 C or less kept
> the loss within it at every process. The driver must therefore be run again (`luavel_sweep`,
> about 4 ms without data) after the die temperature has changed by more than 98 C since its last
> bring-up. A bring-up at 27 C holds over the whole range.

Table 9.x is the first table of the Results section above, and the line on design review R8 in
section 11 (parts not built) goes.
