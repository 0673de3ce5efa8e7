# rx_thdac: full-scale settling took 63 ns at ss

**What failed.** The first cut (unit sinks switched directly, no cascode; 200 fF across the
outputs) settled from a full-scale step to within 1/2 LSB in 42.7 ns at tt but 63.2 ns at ss,
against the 50 ns budget (architecture, rx_thdac row).
Run: `signoff sim signoff/luavel.toml dac --corner ss` (settle_ns = 63.174, settle_fs_ns = 63.174).

**Cause.** Two effects on top of the resistor's +21% at ss (sheet corner and 125 C):
- each cell's switch node sits at the output that takes its current, so a full-scale step moved
  every sink's drain by about 0.16 V; through the 513 sinks' gate-drain overlap that kicked the
  shared gate line vbn by 1 mV (scratch transient of the step with vbn saved, ss), which is 2% of
  every unit's current (gm/I near 20 /V), decaying over about 20 ns;
- the sinks' drain junctions (32 x 0.145 um2 a thermometer cell) hung on the lower output while
  its switches were in triode, adding some 100 fF to that side: the main time constant was
  9 ns instead of the 7 ns of Ro and the hold capacitor.

**Fix.** One cascode a cell (gate vbc, 0.125 um of width a unit, L = 0.5 um) between the sinks
and the switches, the unit diode cascoded the same way so that it sees the sinks' VDS, and the
hold capacitance cut to what 50 ns needs at ss. With the hold capacitors as they now stand
(275 fF from each output to vss, see dac-cm-kickback), `signoff sim signoff/luavel.toml dac
--corner tt|ss|ff` gives settle_ns = 29.4 / 40.3 / 20.1 (the full-scale step is the worst).
