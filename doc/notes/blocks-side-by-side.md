# Block benches: the slicer decks waited for the clock deck

**What failed.** The block benches ran the CTLE deck beside the DAC deck and then the clock deck,
and only after all three the two slicer staircase decks. The slicer decks need the CTLE's output
common mode and impedance and the DAC's outputs, which take seconds, but they also waited for the
clock deck (12 to 16 s) and for the CTLE's eight ac and noise runs. The block benches are the
first part of every model and lane run (note lane-runtime, design review L13).

**Cause.** The CTLE's operating point and output impedance came from the same deck as its ac,
noise and cal runs, and the decks ran in two fixed pairs.

**Fix.** The CTLE's operating point and output impedance have their own short deck (ctle_op), and
every deck runs in its own sub-folder of the blocks folder, one ngspice thread each. The CTLE's
ac, noise and cal deck, the clock deck and the new input and pad decks start with ctle_op and the
DAC deck; the two slicer decks and the new kickback deck start as soon as ctle_op and the DAC deck
are done. The CTLE's sweeps are copied into the blocks folder for the model, and op_nodes.txt is
written there as before. run_block_benches prints the wall and ngspice CPU time of the set.

The figures did not move. `build/bin/blocks --header H --netlist N --dir D` at ff, on one copy of
the header and cells of a model bench run, was run three times before the change and four times
after it (build/h1/blocks_ff_before*, blocks_ff_after*). Every line of figures.txt that the earlier
program wrote, comments included, came out the same, and so did ctle_c0.txt to ctle_c7.txt. The
model bench at tt, ss and ff before and after the change (`signoff sim signoff/luavel.toml model
--corner C --out build/h1/model_C_before|after`) also gave the same first 43 lines of figures.txt
and the same CTLE sweeps. op_nodes.txt differs in one line, ctle_vcm (1.373 V before, 1.170 V
after): the CTLE deck's `let vcm` had shadowed the node vcm, and its rename to outcm belongs to the
op_nodes.txt change, which the earlier program predates.

The times of the standalone runs at ff are given in the next table. Other work shared the 8 cores
(load average 5 to 6 before each run), so only runs made back to back compare.

| run | decks | wall (s) | ngspice CPU (s) |
|---|---|---|---|
| before, first pair | 5 | 58.1 | 102.8 |
| after, first pair (no kickback deck yet) | 8 | 47.6 | 104.1 |
| before, second pair | 5 | 66.5 | 116.6 |
| after, second pair | 9 | 49.8 | 129.8 |

The set is now as long as its longest slicer deck plus the DAC deck (2 to 7 s). The input, pad
and kickback decks add about 20 s of CPU, and running nine decks at once on a loaded machine
slows each of them: in a model bench run at ff beside another model run the slicer decks took
126 s each and the set 134 s of wall time.

Note also that `build/bin/blocks` run by hand does not give signoff's figures at ff. signoff starts
ngspice with its own .spiceinit (ngbehavior=hsa, numdgt=10 among others), and the same decks at ff
gave slicer_tdec_ps 261.5 by hand against 253.5 ps under signoff, and lsb_mv 2.478 against 2.438;
at tt the two agreed. The comparisons above are each made one way only.
