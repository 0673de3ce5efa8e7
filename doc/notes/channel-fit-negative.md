# Channel: the generator stopped on a negative skin branch

What failed: after the fit was changed from plain to near-minimax least squares,
`make channel` stopped at `build/bin/chgen write channel/channel.spice` with "ladder: a skin
branch fits negative; move the poles" (eight skin poles, 2 MHz to 25 GHz, fitted 3 MHz to 10 GHz).

Cause: with poles packed closer than the target needs, the unconstrained least-squares solution
alternates in sign between neighbouring branches; a negative R||L branch is not a circuit.

Fix: the fit is a non-negative least squares (Lawson and Hanson's active set) inside the minimax
reweighting, so an unneeded branch comes out zero and is left out of the netlist (a zero R||L
branch is a short, a zero Debye branch an open). The test "channel ladder: fits and netlist" fits
four clustered poles and checks that every element of the netlist is positive.
