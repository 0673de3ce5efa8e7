# Slicer bench: a wrong decision at ss once the thresholds came from rx_thdac

**What failed.** With the bank's four rx_thdac on the threshold pins and the input still a
Thevenin source around 1.2 V, `signoff sim signoff/luavel.toml slicer --corner ss` stopped in
slicer_post: "wrong decision: phase 0, edge at 7.079 ns: input +79.8 mV, threshold +100.8 mV,
decided 1". The slicer took a threshold of +100 mV (code 34) to be below +80 mV.

**Cause.** The DAC's output common mode is a replica of the CTLE's and follows the corner (1.00 V
at ss), while the bench held the input at 1.2 V at every corner. The main pair then ran 0.2 V
higher than the aux pair, with more gm, so the threshold reached the comparison at well under
0.8 of its size. The old 350 ohm threshold sources sat at 1.2 V like the input and hid this.

**Fix.** The input source sits at the CTLE's own output common mode at the corner, read from
the operating point of a quiet reference rx_ctle (code 0, with rx_term and the bench reference)
that the deck carries beside the bank: 1.0665 V at ss. Same command afterwards: every decision
right, tdec_ps 406.9 (at most 440), tcd_ps 122.0, kickback_mvd 12.0.

**Still there.** The threshold gain moved with the real source. At ss the CTLE (1.067 V) and
the DAC (1.000 V) still differ by 67 mV (pending budget:dac:cm_ss), and the gain reads 0.885 and
0.895 on the two phases; at tt, with the two common modes within 1 mV, it reads 1.127 and 1.118
(`signoff sim signoff/luavel.toml slicer --corner ss,tt`), against 0.98 to 0.99 with the old
350 ohm sources. A likely cause at tt, not checked by a run: the threshold lines now carry about
330 fF each and hardly move while a slicer evaluates, so the kick on inp/inn (16 mVd at tt) is
no longer matched by a like kick on the threshold pair. The cases are placed 20 mV from the DAC's
output, not from the trips, and the trips measured on the slow ramps lie 10 to 15 mV inside the
DAC's output at ss and outside it at tt, so a case's overdrive past the trip is not 20 mV. The
decision times do not follow that overdrive closely, though (at tt the case about 5 mV past its
trip took 260.4 ps, the one about 33 mV past it 266.1 ps): the input steps 250 ps before the edge
and is still settling at the pins. Training sets each threshold from its own slicer's decisions,
so the gain is absorbed in data mode.
