# rx_pad: capacitance outside 200 fF +-10% at ss and ff

**What failed.** The pad bench measured 201.0 fF at tt, 222.7 fF at ss and 178.7 fF at ff (1 GHz,
pad at 0.9 V), so pad_cap_high missed at ss and pad_cap_low at ff.
Run: `signoff sim signoff/luavel.toml pad --corner tt|ss|ff` (pad_cap_ff = 201.02 / 222.71 /
178.75).

**Cause.** The two ESD diodes were 141 of the 201 fF at tt, and most of it was junction area. The
bond pad and strap (60 fF) are fixed estimates, so the diodes have to stay within about +-14% for
the pad to stay within +-10%. Area capacitance moves more than that once the process corner and
the temperature (125 C at ss, -40 C at ff) add up, and the N+ junction moves most. The next table
gives each junction term at 0.9 V and 1 GHz, per drawn um2 or um of edge of the kit's ESD forms,
and its change at ss and ff. It was read from one-junction ac runs on the corners' headers
(scratch decks under build/).

| term | tt | ss | ff |
|---|---|---|---|
| N+/p-well 5 V, area (fF/um2) | 1.460 | +18.2% | -18.7% |
| N+/p-well 5 V, edge (fF/um) | 0.0359 | +14.9% | -16.4% |
| P+/n-well 5 V, area (fF/um2) | 0.847 | +12.9% | -13.2% |
| P+/n-well 5 V, edge (fF/um) | 0.0783 | +8.8% | -9.2% |
| N+/p-well 11 V, area (fF/um2) | 1.033 | +18.3% | -18.6% |
| N+/p-well 11 V, edge (fF/um) | 0.0808 | +16.2% | -17.2% |
| P+/n-well 11 V, area (fF/um2) | 0.895 | +12.1% | -11.9% |
| P+/n-well 11 V, edge (fF/um) | 0.0846 | +7.8% | -8.2% |
| MIM, cap_mim_m3_1 (fF/um2) | 2.06 | +13.6% | -12.7% |

The MIM capacitor moves the same way as the diodes, and nothing in the kit moves the other way.
The kit's metal capacitors (cap_vpp) move +-13.6% with the cap corner, so more metal written as a
plain estimate would pass only because the estimate carries no corner, and it was not used.

**Fix.** The diodes keep their junction edge, which carries the discharge, and lose area. Both
are the kit's `_esd_v5` forms, which wrap the 11 V junctions that the kit's analog pads use, drawn
as 0.42 um stripes with one contact row. The N+ diode is one 50.6 um stripe (21.25 um2, 102.04 um of
edge, the edge of the diode in the kit's minimum-ESD analog pad). The P+ diode, whose edge moves
least, makes up the rest as four 50.3 um stripes (84.5 um2, 405.8 um of edge). Against the earlier
diodes the N+ edge goes from 98 to 102 um and the P+ edge from 126 to 406 um. The sizes were
found from the table. The same stripes on the 5 V junctions would sit only about 1.2 fF inside
each limit, and the 11 V junctions gain about 1.5 fF at each end.

The next table gives the rows' figures before and after, each from `signoff sim
signoff/luavel.toml BENCH --corner C` with the schematic of rx_pad.

| figure (bench) | before tt | before ss | before ff | after tt | after ss | after ff |
|---|---|---|---|---|---|---|
| pad_cap_ff, 0.9 V (pad) | 201.02 | 222.71 | 178.75 | 200.14 | 217.30 | 182.78 |
| pad_cap_vcm_ff, 0.62 vdd (pad) | 200.55 | 222.40 | 178.35 | 204.26 | 221.19 | 187.03 |
| pad_dc_na (pad) | 0.0001 | -4.10 | -0.0001 | -0.0027 | -0.32 | -0.0031 |
| rl_min_db (rl) | 26.51 | 19.22 | 21.23 | 26.41 | 19.23 | 21.17 |
| vcm_settle_ms (cmstart) | 6.10 | 7.06 | 5.24 | 6.10 | 7.05 | 5.24 |

With four P+ stripes of 50.4 um the pad measured 200.35 / 217.53 / 182.97 fF, and 50.3 um centres
the two ends (2.7 and 2.8 fF inside the limits).

Note that the pad's capacitance now rises with its voltage: at 0.62 vdd, where rx_term holds it,
it is 4 fF above the 0.9 V figure (221.2 fF at ss), because the P+ junction's reverse bias falls as
the pad rises. The rows stay at 0.9 V, where the budget is given. The bond pad and strap stay
estimates without corners. Metal capacitance in silicon moves with the dielectric, which neither
the rows nor this bench include.
