# rx_ctle: three budgets that the present design does not meet

The locked rows that the front end carries (return_loss, ctle_span, ctle_codes) are met at every
corner. Three budgets of the architecture (blocks, ports and budgets) are not. Figures from the ctle
bench, `signoff sim signoff/luavel.toml ctle --corner tt|ss|ff`, schematic.

## Code 7 peaks 8.26 dB at ss, budget >= 10 dB
tt 10.29 dB and ff 10.11 dB meet it. At ss the output pole (1.79 GHz, p2_ghz) takes about 1.2 dB
at 1 GHz, and gm is 26% lower than at tt; the available boost B = 1 + gm Rs/2 is still 5.1 at ss,
so it is the bandwidth and the input devices' output resistance, not the boost, that limit.
Attempts: longer input devices (L 0.2 um: 8.65 dB), switches twice as wide (8.63 dB). Open: the
lane's eye at ss will tell whether 8.3 dB is enough (the architecture's peak-distortion estimate
asks for about 10 dB for the last 0.1 UI of width).

## Second pole 2.19 / 1.79 / 2.69 GHz at tt / ss / ff, budget >= 3 GHz
The budget (gm about 9 mS into about 350 ohm on 150 fF) counts only the slicers' 150 fF. The
block's own drains, neutralisers, dummy pair, load resistors and wire add about 125 fF a side
(the output impedance's corner, p2_ghz, with RL = 280 ohm), so 3 GHz would need RL near 190 ohm,
and keeping the DC gain above -3 dB with that RL and the same boost needs gm near 21 mS from the
same 1.4 mA: gm/Id of 15, about twice the width, whose added drain and gate capacitance takes
back most of the gain (gm/Id is 12.5 now). The p2 figure is the corner of the differential output impedance
with the inputs quiet, so it also holds the input devices' falling output resistance; it is a
lower bound on the pole.

## Output CM 1.374 V at ff, window 1.05..1.35 V
tt 1.204 V, ss 1.067 V. The output CM is vdd - I (RL/2 + Rcm) with I mirrored from the fixed
100 uA reference (the DAC's full scale follows the same I R, design review R1 and R8, so the
current must not be made to track the resistor). Over the corners vdd moves by 0.18 V and I R by
+-12% (resistor corner +-14% and its +0.05 %/K): the CM spreads over 0.307 V, more than the
0.30 V window. The drop was set so that ss, where the slicers' decision-time row is judged and
headroom is least, stays inside (1.067 V); ff, the fast corner, is 24 mV over. In cal the CM moves
by +15 / -20 / +18 mV (tt / ss / ff). Needs a decision in the interface: raise the window's top to
1.40 V, or add a common-mode loop that keeps I R constant (not attempted: it would
break the DAC's tracking of the CTLE swing).
