## Crossed corners

The rows are signed off at three locked corners, where the slow transistors run hot at 1.71 V
with the kit's resistors and capacitors high and the fast ones cold at 1.89 V with them low. The
supply and temperature ranges also allow slow and cold, fast and hot at 1.71 V, and resistors and
capacitors opposite to the transistors. Each block's shortest bench was run once at eight such
crossings, outside CI (`make crossed`, which builds a scratch configuration from the committed
limits in build/crossed/). All figures are from the schematics of commit ee642a4. The offset,
lane, model, dfe and pad benches were not run there, and no mismatch samples were taken.

The next table gives each row's worst figure at the locked corners (from the sign-off run above)
and at the crossings, with the crossing where it falls.

| row | limit | locked corners | crossings | where |
|---|---|---|---|---|
| return loss (dB) | >= 12 | 19.22 | 19.31 | ff, 1.71 V, 125 C, res/cap high |
| pad common mode settled (ms) | <= 8 | 7.06 | 7.20 | ff, 1.71 V, 125 C, res/cap high |
| CTLE peaking span (dB) | >= 6 | 7.03 | 6.77 | ss, 1.71 V, 125 C, res/cap low |
| CTLE codes in the span | >= 4 | 8 | 8 | every crossing |
| CTLE output in cal (mVpp) | <= 1 | 0.52 | 1.110 (missed) | ff, 1.71 V, 125 C, res/cap high |
| DAC step, low (mV) | >= 2.0 | 2.064 | 1.978 (missed) | ss, 1.71 V, -40 C, res/cap low |
| DAC step, high (mV) | <= 3.0 | 2.932 | 2.996 | ff, 1.71 V, 125 C, res/cap high |
| DAC range at +255 / -256 (mV) | >= 400 | 526.3 / -528.4 | 504.4 / -506.4 | ss, 1.71 V, -40 C, res/cap low |
| decision time (ps) | <= 440 | 351.1 | 352.3 | ss, 1.71 V, -40 C |
| clock edge (ps) | <= 60 | 59.1 | 59.1 | ss, 1.71 V, 125 C |
| clock duty error (ps) | <= 10 | 3.08 | 4.67 | ss, 1.71 V, -40 C |
| demux setup / hold (ps) | >= 50 | 337 / 78 | 288.5 / 77.7 | ss, 1.71 V, -40 C / ff, 1.89 V, -40 C |
| demux errors in 64 bits | 0 | 0 | 0 | every crossing |

Two rows are missed. The DAC's step falls to 1.978 mV with slow transistors at -40 C and the
resistors low, because the bias fold's PMOS diode leaves its NMOS unit 54 mV above saturation
there (Iu 2.3% low), and the kit narrows or widens the poly resistors with the transistor corner.
The CTLE's output in cal reaches 1.110 mVpp with fast transistors at 125 C and the resistors high,
because the neutralisers' best width moves from 29.8 um at ss to about 30.2 um there. Both are
listed as open, with the fixes proposed in doc/notes/crossed-corners.md. That note also gives
every figure at every crossing and the budgets missed there (DAC settling 52.7 ns, CTLE and DAC
output common modes under 1.05 V, all at fast, 125 C and 1.71 V with the resistors high).
