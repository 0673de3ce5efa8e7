# Luavel analog front end: rx_pad, rx_term, rx_ctle (release 1, schematic)

Every figure below comes from the transistor schematics (kit devices, junction areas, estimated
wire loads) run by `signoff sim signoff/luavel.toml BENCH --corner C` from the project's root, at
the locked corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high),
ff (1.89 V, -40 C, low). None comes from a layout.

## Blocks

| cell | ports | what it is |
|---|---|---|
| rx_pad | pad core vdd vss | 60 x 60 um bond pad (45 fF estimate), the kit's ESD diodes (_esd forms) to vss and vdd, 75 um metal-3 strap (15 fF) |
| rx_term | inp inn vcm vdd vss | 50 ohm a side as four 200 ohm res_high_po legs; vcm = 13/21 vdd from 21 equal res_high_po units (99 uA); 4.3 pF MIM on vcm |
| rx_ctle | inp inn vop von cal c2 c1 c0 ibias vdd vss | lvt NMOS pair (60 / 0.15 um) with split 1.4 mA tails, Rs = 520 ohm, MIM 0.45 pF fixed + 0.69 pF per LSB a side through NMOS switches, RL = 280 ohm from a shared Rcm = 74 ohm; cal steers the tail current into a dummy pair; cross-coupled neutralisers |

## Figures

| figure | tt | ss | ff | budget or row | bench |
|---|---|---|---|---|---|
| return loss, worst 50 MHz..1 GHz (dB) | 26.51 | 19.22 | 21.23 | row return_loss: >= 12 | rl |
| return loss at 1 GHz (dB) | 26.51 | 19.22 | 21.23 | | rl |
| pad common mode (V) | 1.1143 | 1.0586 | 1.1700 | 0.62 vdd | rl |
| pad capacitance at 0.9 V (fF) | 201 | | | 200 | scratch ac, tt only |
| CTLE DC gain (dB) | -1.74 | +0.06 | -2.52 | -3..+3 | ctle |
| peaking at 1 GHz, code 0 (dB) | 1.51 | 1.23 | 1.01 | about 2 | ctle |
| peaking at 1 GHz, code 7 (dB) | 10.29 | 8.26 | 10.11 | >= 10 (unmet at ss) | ctle |
| peak_span_db over rising codes | 8.77 | 7.03 | 9.11 | row ctle_span: >= 6 at ss | ctle |
| codes in that run | 8 | 8 | 8 | row ctle_codes: >= 4 at ss | ctle |
| output pole, p2_ghz (GHz) | 2.19 | 1.79 | 2.69 | >= 3 (unmet) | ctle |
| output CM (V) | 1.204 | 1.067 | 1.374 | 1.05..1.35 (unmet at ff) | ctle |
| output CM in cal (V) | 1.219 | 1.046 | 1.392 | | ctle |
| CTLE supply current (mA) | 2.79 | 2.52 | 2.89 | <= 3 | ctle |
| cal: input, 800 mVppd PRBS7 behind 50 ohm (mVppd) | 799.5 | 866.1 | 731.5 | | ctle |
| cal: output residue (mVppd) | 0.52 | 0.23 | 0.41 | <= 1 at ss | ctle |
| cal rejection (dB) | 63.7 | 71.7 | 65.1 | >= 50 | ctle |
| compression at 20 MHz, code 0, input (mVppd) | 599 | 649 | 549 | | ctle |
| gain compression at that input (dB) | -0.05 | 0.16 | 0.02 | < 1 at 600 mVppd | ctle |
| pads' CM time constant after power-up (us) | 869 | 1014 | 742 | | cmstart |
| pads' CM within 1 mV of final (ms) | 6.10 | 7.06 | 5.24 | | cmstart |

The cal input differs from 800 mVppd because the bench transmitter drives 1.6 V open circuit behind
50 ohm a side into the termination, whose resistance follows the resistor corner.

Power-up: the board's 100 nF AC caps charge through the termination's vcm divider (4.3 kohm
Thevenin). The pads' common mode needs 7.1 ms at ss to come within 1 mV of its final value, so
the driver must wait at least that long after power-up before lock (8 ms leaves some margin).

## CTLE per code (ctle bench)

Peaking is |H| at 1 GHz over |H| at 1 MHz, H = (vop - von) / (inp - inn) at the CTLE's pins;
fmax is where |H| is largest. DC gain does not depend on the code (to 0.001 dB).

| code | tt peak (dB) | tt fmax (GHz) | ss peak (dB) | ss fmax (GHz) | ff peak (dB) | ff fmax (GHz) |
|---|---|---|---|---|---|---|
| 0 | 1.51 | 3.31 | 1.23 | 2.19 | 1.01 | 4.37 |
| 1 | 4.82 | 2.09 | 4.05 | 1.45 | 3.89 | 2.88 |
| 2 | 6.80 | 1.74 | 5.62 | 1.26 | 5.98 | 2.51 |
| 3 | 8.06 | 1.58 | 6.58 | 1.15 | 7.41 | 2.19 |
| 4 | 8.91 | 1.45 | 7.22 | 1.05 | 8.42 | 2.00 |
| 5 | 9.51 | 1.32 | 7.67 | 1.00 | 9.15 | 1.82 |
| 6 | 9.95 | 1.26 | 8.00 | 0.91 | 9.70 | 1.74 |
| 7 | 10.29 | 1.20 | 8.26 | 0.87 | 10.11 | 1.66 |
| DC gain (all codes) | -1.74 | | +0.06 | | -2.52 | |
| output CM (V) | 1.204 | | 1.067 | | 1.374 | |
| current (mA) | 2.79 | | 2.52 | | 2.89 | |

## Benches

- rl (benches/rl.sp, post build/bin/rl_post): two rx_pad, rx_term and the rx_ctle input (biased,
  150 fF a side of slicer load) behind the board's 100 nF caps, driven by a 100 ohm differential
  port; Zd at the pads written for codes 0 and 7; rl_post prints rl_min_db, rl_at_1ghz_db.
- ctle (benches/ctle.sp, post build/bin/ctle_post): rx_term + rx_ctle from a 50 ohm a side
  transmitter through 100 nF, 150 fF a side load; op, ac over the eight codes, the output impedance,
  the cal transient with one PRBS7 period, and the compression runs. About 5 s a corner.
- cmstart (benches/cmstart.sp): pads and termination from discharged 100 nF caps through a power-up
  ramp, 12 ms.

## Load

The benches load the CTLE with 150 fF a side, the architecture's estimate for the slicer quad and
its bus. A scratch ac of rx_slicer_quad at tt (1 GHz, inputs at 1.2 V, clocks held) gave 54 fF a
side with the clocks low and 120 fF with them high, so in the lane (10 fF of wire more) the
output pole sits a little higher than the figures above.

## Known limits

doc/notes/frontend-ctle-budgets.md: code 7 at ss (8.26 dB against 10), the second pole
(1.8 to 2.7 GHz against 3), the output CM at ff (1.374 V against 1.35). The estimated wire loads
and the bond-pad capacitance are estimates, not extraction.
