# Model: the clock placed by the pulse peak lands on h1 when h1 exceeds the cursor

What failed: the model test of the unrolled tap, with the dfe bench's kind of pulse (60 mV
cursor, 100 mV first post-cursor), counted 128 errors in 254 bits with the +-h1 thresholds and
none with thresholds at 0, the opposite of the tap's purpose.

Cause: the model's default sampling instant is the peak of the symbol response, as the lane places
its clock. For this pulse the largest sample is h1, one UI after the cursor, so every bit was
sampled one UI late: the "cursor" seen was 100 mV and the thresholds of +-100 mV sat on its levels.

Fix: the test gives the sampling instant (LinkOptions::t_sample, 2 UI after the bit's start, on
the cursor). The default stays the peak, which is right for every code of the typical block data
(h1 is at most a third of the cursor there, Table 1.1 of the model's section). A pulse whose
post-cursor exceeds its cursor needs its instant given.
