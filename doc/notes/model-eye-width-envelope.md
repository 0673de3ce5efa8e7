# Model: eye width from the margin envelope closed early

What failed: the first eye_width took, at each 1/32 UI grid point, the smallest margin over all
bits and interpolated that envelope between the last open and the first closed point. The test
"eye width: the worst bit sets each end" gave a right end of 3.33 grid steps where the traces
close at 3.67.

Cause: the smallest of several linear segments is concave between grid points, and a straight
line between its two end values lies under it. Bit A fell from 0.2 to -0.1 over the last step
(crossing at 3.67), bit B from 0.05 to 0 (closing only at 4.0), and the envelope went from 0.05 to
-0.1, crossing at 3.33. The width came out narrower than any single bit allows.

Fix: each bit's own open span is found on its trace, with its two crossings interpolated, and the
eye is the intersection of the spans (the inner end on each side, with that bit's slope). This is
exact for traces that are linear between grid points, as the model's are. The histogram eye's
width and the ISI-only width use the same per-bit spans.
