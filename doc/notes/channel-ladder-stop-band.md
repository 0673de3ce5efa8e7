# Channel: the first ladders missed the pulse tolerance (lumped cells' stop band)

What failed: the first ladder with 12 + 3 loss cells of 2.75 cm and five skin poles failed its own
check: `build/bin/chgen check channel/channel.spice build/channel` gave a worst 1-UI sample 3.9% of
the peak off the RLGC(f) pulse (tolerance 2%), a loss of 13.81 dB at 1 GHz against 14.00 dB, and a
5.1 dB notch at 2.74 GHz in the ngspice ac run.

Cause: two errors added.
- The lumped cells form a periodic structure. Each series lump (R0 plus skin, about 10 ohm a side
  at 1 GHz per 2.75 cm cell) reflects about 10% of the wave; the reflections add at the stop band,
  1 / (2 x cell delay) (2.8 GHz for 2.75 cm cells), and below it the cells add loss and lose
  delay: 0.36 dB extra at 1 GHz with exact lumps and 15 cells, falling only as 1 / cells^2.
- Five Foster poles over four decades left the skin impedance 4% off, which moved the loss at
  1 GHz by up to 0.5 dB and, through the internal inductance, the pulse by 5 to 20 ps.

Fix: 16 + 4 cells of about 2 cm (stop band 3.7 GHz, where the line is 30 dB down); seven skin poles and
four Debye poles fitted near-minimax (Lawson's reweighted least squares, non-negative so no element
can come out negative, see channel-fit-negative.md); and the skin lumps set so that each cell's
Bloch propagation constant equals the line's up to half the stop band (chgen's `skin_target`).
Result (`make channel`, 2026-12-19): 14.01 dB at 1 GHz against 14.00 dB, within 0.38 dB of the
model to 2 GHz, pulse peak within 0.42% and every 1-UI sample within 0.45% of the peak. Cost: 608
nodes, against the 300 first aimed at; the channel still costs about 1% of the transistor lane.
The notch at 3.7 GHz remains, shown in doc/plots/channel_loss.png.
