# Driver: the checker margin keeps the highest CTLE code, not the widest horizontal eye

What changed: with the driver choosing the code, the model bench at tt keeps code 7 where the
margin scan had kept code 4, and hmargin at the chosen code falls from 0.780 to 0.698 UI (row
hmargin, at least 0.3 UI, still met). Run: `signoff sim signoff/luavel.toml model --corner tt`,
2026-12-20, on the driver's sources before their commit.

The driver's margin (MARGIN offsets without checker errors over 20,000 bits a step) and the scan's
hmargin with the tap at each code are given in the next table.

| code | driver margin (codes) | hmargin with the tap (UI) |
|---|---|---|
| 0 | 46 | 0.502 |
| 1 | 75 | 0.629 |
| 2 | 102 | 0.696 |
| 3 | 130 | 0.753 |
| 4 | 148 | 0.780 |
| 5 | 161 | 0.756 |
| 6 | 166 | 0.732 |
| 7 | 167 | 0.712 |

Cause: the MARGIN register moves the thresholds, so the driver measures the vertical opening at
the sampling instant. That grows with the cursor (235 mV at code 4, 287 mV at code 7) while the
DAC step stays the same, because the step follows the CTLE's load and not its boost. The
horizontal opening peaks where h1 and h2 are smallest (code 4), and the larger h2 of the high
codes (-24 mV at code 7) narrows it without closing the eye at its centre. Codes 5 to 7 lie within
6 codes (17 mV) of each other, about the resolution of one sweep.

Open: the driver follows the criterion as specified (widest checker margin). A tie-break towards
the lower code within a few codes, or a sweep of the sampling phase, would bring the choice back
to code 4; neither is built. The ss and ff corners were not run with the driver.

**In the lane.** The clean-clone CI run of 195974c ran the transistor lane on the driver's code,
which was 7 at tt, ss and ff. At tt and ss the lane had no error (eye 462.9 and 556.5 mV), but at ff
it counted 132 errors in 274 bits with the eye at -25.4 mV, while the model on the same bits gave
430.6 mV and the driver 87 codes of margin either side. The cause was not traced before the run
was stopped. The lane and model benches went back to their own choice (the widest horizontal margin
with the tap), and the driver stays tested on the model only (pending driver).

**Traced.** The failure at ff was not the driver's code. That run's transient started from
ngspice's transient op after every convergence aid had failed, with the pads near 0.5 V (design
review L6, note lane-operating-point). With the operating point found in a pass of its own and
every failed or unfinished one now failing the run, the lane on the driver's code 7 has no error
at any corner: 0 of 261 bits, eye 459.7 / 546.0 / 374.0 mV at tt / ss / ff, model against lane
5.4 / 6.6 / 3.8 % in height (clean-clone CI of b28a287). The lane and model benches take the
driver's code.

**Ranked by the smaller side.** The sweep now ranks the codes by min(high, -low) and keeps the
lower code on a tie (note driver-ranking-and-causes). At tt the model bench keeps code 6 (-84 .. +83
codes) in place of code 7 (-87 .. +82), and hmargin there is 0.730 UI. Codes 5 to 7 still lie
within 4 codes of each other on their smaller side, so the choice stays with the high codes.
