# Driver: codes ranked by the width of the margin, and causes that no test reached

What failed: design review L12 found that the driver's tests still passed with two cause names
swapped, with one cause mapped to another and with the sweep's tie-break flipped. Causes 1, 3 and 5
and an unknown cause were never reported in a test. The sweep kept the code with the largest
high - low, so a code open far on one side and close to errors on the other could win.

Cause: the tests compared result names only on the paths that they happened to take (trim at range
end and lock time-out on the model, lock time-out and level at range end on the fake), and the one
tie in the sweep test was between two codes that did not win. Width was the rank because "widest
checker margin" had been read as the width of the open range, although a threshold that drifts
towards the closer edge sees only that side.

Fix: the sweep ranks open codes by min(high, -low) (the `side` of the margin result) and keeps the
lower code on a tie. The driver's tests now pin every result's value and name, map each of the 16
STATUS cause values on the fake, and report each of the logic's causes 1 to 6 on the Verilated
logic through the register hook:

| cause | name | path on the model |
|---|---|---|
| 1 | cal time-out | calibration limit of 0 and of 100 cycles |
| 2 | trim at range end | slicer 2 off by 250 mV, and rxd stuck at 0 from reset |
| 3 | no transitions | rxd stuck at 0 once the CTLE leaves cal |
| 4 | lock time-out | idle far end, whose noise toggles the decisions |
| 5 | train time-out | training limit of 256 cycles |
| 6 | level at range end | DAC step a quarter of the typical one |

Causes 0 (with FAILED), 7 and 15 are reported by the fake only, because the logic defines no other
cause. Two ranking tests use lopsided codes that are wider than the balanced one, above and below
it in code, and three tie tests put the wider code on either side.

Run: `make -j2 tools` and `make check` (202 passed, 0 failed). Each of the four changes of L12,
applied by hand to a scratch copy of fw/luavel.c, fails at least one driver test, as do a
renumbered result enum, a 3-bit cause field and a side of max(high, -low) or of high alone.
Passing cause 7 through as result 7 passes every test, because result 7 is unknown cause.

At tt the model bench (`signoff sim signoff/luavel.toml model --corner tt`) now keeps code 6 with
-84 .. +83 codes (side 83) where code 7 with -87 .. +82 (side 82) was kept. The eight codes' margins
are those of the width rule's run, and hmargin at the chosen code is 0.730 UI (0.706 UI at code 7 in
the same run's margin scan). The ss and ff corners and the lane were not run.
