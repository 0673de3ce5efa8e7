# Block benches: four transistor DACs made the slicer decks cost 5 CPU minutes

**What failed.** The first cut of the slicer staircase decks instantiated the quad with four
rx_thdac at fixed codes, as rx_slicer_bank does. At tt the whole set took 3 min 23 s of wall time
and 5 min 6 s of CPU (`build/bin/blocks --header ... --netlist ... --dir build/blocks/dev_tt`, a
header copied from the ctle bench's run), against about 2 CPU minutes a corner for the set.

**Cause.** Each DAC has 78 FETs, so the four add 312 FETs to the quad's deck. Their codes never
move in these runs, but ngspice still evaluates every device at every time point of a 60 ns
transient with a 5 ps step ceiling.

**Fix.** The DAC deck now finds, at the same corner, each output's open-circuit voltage at codes 0
and +-16 (op) and its output network (ac at 1 MHz, differentially and in common mode, and the
capacitance at 300 MHz): an output resistance Ro a side from a shared node that sits Rc from the
common mode (12.7 and 5.65 kohm at tt) and 294 fF a side. The slicer decks drive each threshold
pair through that network. With the real DACs and with the network, the upward and downward
trips at code 0 were the same at tt (+2.25 and -2.25 mV for slicer 0). The quad's decks then
cost about 0.9 s of CPU a simulated nanosecond at tt; a 10 ps step ceiling in place of 5 ps moved
no trip by more than 1 uV and the decision time by 0.2 ps, and brought the set to 105 s of
ngspice CPU at tt, 88 s at ss and 128 s at ff (`signoff sim signoff/luavel.toml blocks --corner
tt|ss|ff`).
