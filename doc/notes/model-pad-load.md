# Model: the channel ended in an ideal 50 ohm and 200 fF at every corner

**What failed.** The link model ended the channel in 50 ohm a side in parallel with 200 fF, the
pad load of the specification, at every corner. The untrimmed termination is not 50 ohm: the
block benches now measure 101.6 / 120.6 / 85.3 ohm differential at tt / ss / ff, and the
capacitance a side at the pad is 295 / 314 / 276 fF (pad, strap, termination, CTLE input and
their wires, the mean of codes 0 and 7). The cursor at the pad scales with 2R / (R + 50) a side,
so the model's cursor was 8 % too high at ff and 9 % too low at ss. At ff this was most of the
14.3 % by which the model's eye height exceeded the lane's (333.8 against 381.5 mV, clean-clone
CI run of f5fea3c, CTLE code 5).

**Cause.** The pad load was a given of the specification, typed into the model
(channel_pulse.cpp) and never taken from the block data.

**Fix.** The block benches run two more decks at the corner. The input deck is the rl bench's
circuit (both rx_pad, rx_term, rx_ctle with its 150 fF load) with the lane's 8 fF of wire a side,
and takes the differential impedance at the pads from 1 MHz to 2 GHz at codes 0 and 7. Its real
part at 1 MHz is term_rdiff_ohm, and 2 Im(1 / Zd) / w at 1 GHz is the capacitance a side,
input_cap_ff (the mean of the two codes, which differ by 15 to 17 fF). R in parallel with C stays
within 0.6 to 0.8 % of Zd up to 2 GHz. The pad deck gives rx_pad alone at 13/21 vdd, pad_cap_ff,
which is part of input_cap_ff. The model's pad load is term_rdiff_ohm / 2 in parallel with
input_cap_ff. The channel's own check (make channel) keeps the specification's 50 ohm and 200 fF.

The effect at code 7, from `signoff sim signoff/luavel.toml model --corner tt|ss|ff` before and
after the change, is given in the next table (pulse peak, no kickback).

| corner | R diff (ohm) | C a side (fF) | cursor before (mV) | cursor after (mV) | ratio | 2R / (R + 100) |
|---|---|---|---|---|---|---|
| tt | 101.6 | 295.4 | 287.0 | 289.1 | 1.007 | 1.008 |
| ss | 120.6 | 313.9 | 313.1 | 344.4 | 1.100 | 1.093 |
| ff | 85.3 | 276.3 | 242.0 | 221.4 | 0.915 | 0.921 |

At ss the post-cursor grows more than the cursor (h1 26.1 to 31.6 mV): the line's low-frequency
tail sees a higher load than the 50 ohm odd-mode impedance that the cursor's band sees. The extra
capacitance over 200 fF changes the cursor by under 0.3 % at every corner.

The lane run of f5fea3c at ff was refitted with luavel::isi_fit (taps -1 to 3, 291 samples): from
60 to 12 ps before the clock crossing the lane's cursor is 1.003 to 1.010 times the new model's,
against 0.92 times the old one's. The new block figures on that run's bits, codes and sampling
instant give an eye height of 346.7 mV against the lane's 333.8 mV (3.9 %); what is left is the
kickback at the crossing (note model-kickback). Those figures were made for this comparison with
the rx_pad of that run (267.7 fF a side at ff), since rx_pad has changed since.
