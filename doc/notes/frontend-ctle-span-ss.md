# rx_ctle: the peaking span missed 6 dB at ss

**What failed.** The locked row ctle_span wants the CTLE's peaking at 1 GHz over DC to span at
least 6 dB at ss over codes each peaking more than the one before. With the first sizing that met
the budget at tt (fixed boost capacitor 0.69 pF a side), `signoff sim signoff/luavel.toml ctle
--corner ss` gave peak_db_c0 = 2.43 dB and peak_db_c7 = 8.36 dB: peak_span_db = 5.92 dB over
8 codes, missed. (The run before that, at tt, had the opposite fault: with the fixed part at
0.21 pF and Rs = 428 ohm, code 0 peaked only 0.17 dB and code 7 8.43 dB, DC gain -1.81 dB.)

**Cause.** At ss the top codes lose more than the bottom ones: gm falls from 17.5 to 13.0 mS
(125 C, and the tails sit near triode at 0.30 V), RL rises 20% with the resistor corner and
temperature, so the output pole drops from 2.2 to 1.8 GHz, where it takes about 1.2 dB at 1 GHz
from every code; and the input device's own output resistance (0.8 to 1.4 kohm at L = 0.15 um)
shunts RL once the boost capacitor shorts Rs. Code 0, whose zero lies near 1 GHz, barely moves,
so the span shrinks from the top. The fixed capacitor that set code 0 at about 2 dB (the budget)
spent span that ss did not have.

**Fix.** The fixed capacitor went from 0.69 to 0.45 pF a side, Rs from 428 to 520 ohm (more boost)
and the input devices from 40 to 60 um (gm RL kept above B for the DC gain), RL 280 ohm: code 0
now peaks 1.51 dB at tt and 1.23 dB at ss, code 7 10.29 and 8.26 dB, and the ss run prints
peak_span_db = 7.03 dB over 8 codes (ctle bench at ss, after the fix). Code 0 sits below the
budget's "about 2 dB"; that is the price of the row.

Tried and kept out (scratch runs under build/frontend, ac only): input devices at L = 0.2 um,
W = 80 um (code 7 at ss 8.65 dB, but more input and drain capacitance); switch widths doubled
(code 7 at ss 8.63 dB, code 0 up by the same 0.4 dB, span unchanged).
