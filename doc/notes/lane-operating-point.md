# Lane: operating point at ff

**What failed.** With initial guesses (.nodeset) for the pads, vcm, the CTLE's nodes and the DACs'
bias nodes from the block benches, the lane at ff on the driver's code 7 still went through dynamic
gmin, true gmin and source stepping, and all three failed. ngspice then ran its transient op,
reported it finished, and the transient started with the pads at 0.20 V and vcm at 0.21 V. The
new log check stopped the run at its end ('the operating point did not converge').
Run: `signoff sim signoff/luavel.toml lane --corner ff --out build/lead/lane_ff`, twice (the first
with vcm guessed at the CTLE's output common mode, a bug of the guesses, the second with 1.17 V).
The lane deck of the same commit without guesses (the clean-clone CI deck) needed source stepping,
which completed.

**Cause.** Scratch copies of the deck (`op` alone, build/lead/opx, ff) sorted it out:

| guesses given | direct Newton | aids that completed |
|---|---|---|
| none | failed | source stepping |
| pads, vcm, CTLE, DAC bias (block benches) | failed | source stepping |
| the same with `.option itl1=1000` | failed | not run to the end |
| the same with gmin 1e-10 or rshunt 1e11 | failed | true gmin stepping |
| the same with the SR latches set to a decided state | failed | true gmin stepping |
| the same with the clock buffer's and the quad's nodes from the block benches' clk and slicer decks | failed | dynamic gmin stepping |
| every chip node from a converged op, the channel left out | 7 iterations | none needed |
| every chip node but the demuxes and DACs | 48 iterations | none needed |
| the same less the clock buffer (6 nodes), or less the quad | failed | gmin stepping |

The analog bias nodes are not what Newton misses. At t = 0 both bench clocks are low, so the clock
buffer's cross-coupled pairs fight (ck0 and ck0b both near 10 mV), and the four SR latches hold
with both inputs high and sit at their metastable point (a and ab both 0.730 V at ff). Newton has
to find that state for some 250 digital nodes at once, and does only from a guess for nearly all
of them. The transient's own operating point is also less robust than the `op` command on the
same deck: in one copy `op` completed with source stepping and the `tran` that followed in the
same session failed it and fell to the transient op. The transient op (10 us at 100 ns steps by
default) cannot charge the 100 nF AC caps through 100 ohm, which is why the pads came out near
0 V; with 100 us (`optran 0 0 0 100n 100u 0`) the pads came out at 0.03 V.

**Fix.** Two passes. The first runs the same deck with `op` alone from the block benches'
guesses, and may use a convergence aid if it completes; its pads and vcm must lie within 50 mV
of 0.62 vdd. Every chip node of that solution (the channel's ideal lines have arbitrary internal
currents at dc and are left out) becomes an initial guess of the transient, whose own operating
point then converges by Newton alone. The log check fails a run whose last convergence aid
started or failed without completing, the transient op included, for the block benches too.
The lane prints the aids of both passes (op_stepping_first, op_stepping); row lane_op_direct
holds the second at 0, and rows pad_cm_start, pad_cm_end and ctle_out_cm check the common modes
over the compared bits.
