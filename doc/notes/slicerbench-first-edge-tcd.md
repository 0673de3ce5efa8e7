# Slicer bench: a contamination delay read off the first clock edge

**What failed.** Once the thresholds came from rx_thdac and the input sat at the CTLE's common
mode, `signoff sim signoff/luavel.toml slicer --corner ss` printed tcd_ps = 122.0, against
211.6 ps for the same select latch in the previous bench.

**Cause.** slicer_post took the least first change after every clock edge, the first edges
included. Both 122.0 ps (ck180 at 1.58 ns) and 127.8 ps (ck0 at 1.08 ns) come from the first edge
of a phase, where the select latch opens on the latch states of the operating point, which no
decision left there. The designed cases (15.5 to 19 ns, the select flipped under an old
decision) gave 221.1 ps. The kickback figure already skipped the first edges for the same
reason.

**Fix.** The first edge of each phase gives no contamination delay. slicer_post on the same
slicer.txt then prints tcd_ps = 221.1 at ss.
