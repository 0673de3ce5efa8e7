# Luavel interfaces: ports, levels and conventions

The plan's blocks and budgets are in the datasheet and the architecture of the specification
(blocks, ports and budgets); this page fixes what the blocks must agree on so that each can be
built and simulated alone and still fit the lane.

## Files and names
- One block a file: `analog/<cell>.spice` holds `.subckt <cell>`; a block's sub-blocks are in their
  own files in analog/ and the block `.include`s them by bare file name (signoff flattens them).
- Leaf cells listed in signoff: rx_pad rx_term rx_ctle rx_clkbuf rx_div2 rx_ldgen rx_thdac rx_slicer_quad
  rx_retime rx_demux4. Levels above (`analog/rx_slicer_bank.spice`, `analog/rx_lane.spice`) instantiate cells
  by name and include nothing: a deck or command includes $SIGNOFF_NETLIST first, then them.
- Buses are written MSB first as separate ports: `c2 c1 c0`, `code8 .. code0`, `q3 q2 q1 q0`.
- Devices: `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` (and _lvt where a reason is
  given), `sky130_fd_pr__res_high_po` (w, l in um), `sky130_fd_pr__cap_mim_m3_1` (w, l in um),
  kit ESD diodes. Every FET carries `ad as pd ps` (diffusion 0.29 um beyond the gate: ad = W*0.29,
  pd = 2*(W+0.29) for nf=1). Estimated wire loads are plain capacitors named `Cw*` with a comment
  giving the assumed length (about 0.2 fF/um on metal 1-2).
- No B, E, F, G, H source, switch or delay inside analog/; behavioural stand-ins only under
  benches/behavioural/ and never in the landed lane.

## Levels
- Supply vdd from the corner ({vdd}: 1.8, 1.71 at ss, 1.89 at ff); vss is 0.
- Digital pins (codes, cal, force, rstb, decisions, clocks after rx_clkbuf) are CMOS 0/vdd.
- Pad and termination common mode vcm = 0.62*vdd, from a kit-resistor divider in rx_term.
- CTLE output common mode 1.05 to 1.35 V; DAC outputs sit around a replica of that common mode.
- Decision polarity: a slicer, select latch and demux bit is 1 when the differential input
  (inp - inn) is above the slicer's threshold (thNp - thNn, as referred by the aux pair).
- Bias: each block with an `ibias` pin sinks 100 uA into that pin (a diode-connected NMOS inside).
  A bench or the lane feeds each such pin from its own bench reference: `I` of 100 uA from the
  block's supply into the pin with 1 Meg in parallel (a Norton source, the bench's bias output).

## Ports (order as written)
| cell | ports |
|---|---|
| rx_pad | pad core vdd vss |
| rx_term | inp inn vcm vdd vss |
| rx_ctle | inp inn vop von cal c2 c1 c0 ibias vdd vss |
| rx_clkbuf | ck0_in ck180_in ck0 ck0b ck180 ck180b vdd vss |
| rx_div2 | ck ckb q qb rstb vdd vss |
| rx_thdac | code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias vthp vthn vdd vss |
| rx_slicer_quad | inp inn th0p th0n th1p th1n th2p th2n th3p th3n ck0 ck0b ck180 ck180b f0en f0val f1en f1val d0 d180 vdd vss |
| rx_demux4 | d ck ckb ld q3 q2 q1 q0 rstb vdd vss |
| rx_lane (level) | padp padn ck0_in ck180_in rstb cal c2 c1 c0 s0code8..s0code0 s1code8..s1code0 s2code8..s2code0 s3code8..s3code0 f0en f0val f1en f1val ib_ctle ib_dac0 ib_dac1 ib_dac2 ib_dac3 rxd7..rxd0 ck250 vdd_pad vdd_term vdd_ctle vdd_clk vdd_div vdd_dac vdd_slicer vdd_demux vss (each pin described in rx_lane.spice's header; rxd0 is the earliest bit) |
| rx_slicer_bank (level) | inp inn <4 x 9 code pins: s0code8..s0code0 .. s3code8..s3code0> ib0 ib1 ib2 ib3 ck0 ck0b ck180 ck180b f0en f0val f1en f1val d0 d180 vdd_dac vdd vss |

Slicers of the quad: 0 = A0+ (phase 0, threshold +h1, selected when the previous bit, d180, was 1),
1 = A0- (phase 0, -h1, previous bit 0), 2 = A1+ (phase 180, +h1, previous d0 was 1), 3 = A1-.
Forcing: fNen = 1 makes phase N's select latch pass slicer (fNval ? "+" : "-") of that phase.

## Timing (ck0 rises at 0, ck180 at 500 ps, period 1 ns)
- Slicers evaluate while their clock is high; the SR latch holds the decision until the next one.
- The select latch of a phase is transparent while that phase's clock is high and holds while it
  is low, so d0 is valid from D (at most 440 ps at ss, after a late decision of the other phase
  too) to 1000 ps plus the latch's contamination delay.
- rx_demux4 captures on rising ck. The d180 path is retimed into the ck0 domain by a latch that is
  open while ck0 is HIGH (review case 1 of the second review): it passes d180 (valid from
  500 + D) between 1000 and 1500 ps and holds it for the ck0 edge at 2000 ps. So in one ck0 cycle
  the registers take d0 of the bit at 1000 ps and d180 of the bit at 500 ps; the bit order that
  follows is fixed in rx_demux4's header comment and tested by the lane's word compare.
- Bit order (rx_demux4's header). Shift register: d enters s3 and moves to s0, so at the load
  edge E(L) (ck0 edges E(n) at n ns) q(i) of the phase-0 demux is d0 of the bit sampled at the
  ck0 edge E(L-5+i), and q(i) of the phase-180 demux is d180 of the bit sampled at the ck180 edge
  E(L-5+i) - 500 ps. Each ck0 cycle pairs a phase-180 bit with the phase-0 bit 500 ps after it.
  The lane wires rxd[7:0] with rxd[0] the earliest bit received:
  rxd[2i] = q(i) of the phase-180 demux, rxd[2i+1] = q(i) of the phase-0 demux, i.e.
  rxd[7:0] = {q3_0, q3_180, q2_0, q2_180, q1_0, q1_180, q0_0, q0_180}; the word's bits were
  launched from E(L) - 5.5 ns (rxd[0]) to E(L) - 2 ns (rxd[7]), and the next word follows rxd[7].
- Lane wiring of the clock and demux group: rx_clkbuf (ck0_in ck180_in from the bench);
  rx_div2 #1 (ck0 ck0b -> ck500 ck500b); rx_div2 #2 (ck500 ck500b -> ck250 ck250b);
  rx_ldgen (ports ck ckb c500 c250 ld rstb vdd vss: ck0 ck0b ck500 ck250 -> ld);
  rx_retime (ports d ck ckb q vdd vss: d180 ck0 ck0b -> d180r);
  rx_demux4 phase 0 (d0 ck0 ck0b ld -> q3_0..q0_0); rx_demux4 phase 180 (d180r ck0 ck0b ld ->
  q3_180..q0_180); one rstb for both dividers, rx_ldgen and both demuxes.
- ld is a one-in-four enable sampled on ck0; all eight outputs change together on one ck0 edge;
  ck250 (q of the second rx_div2) rises mid-way through the words' stable 4 ns: ld is the
  dividers' state (ck500, ck250) = (0, 0) registered twice on ck0 (rx_ldgen's header), so the
  load edge comes two ck0 cycles before ck250 rises (plus the two dividers' clock-to-q).

## Logic (rx_logic)
The logic sits beside rx_lane: it takes rxd[7:0] and ck250 and drives the lane's code, cal and
force pins. Every output to the lane is a flop output on clk125. Its ports, in order as written:

| port | dir | width | connects to |
|---|---|---|---|
| ck250 | in | 1 | rx_lane ck250 |
| rst_n | in | 1 | reset, active low, asserted asynchronously, released two ck250 edges later |
| rxd | in | 8 | rx_lane rxd7..rxd0 |
| clk125 | out | 1 | ck250 gated on every other rising edge (2 ns high in 8 ns), the clock of the APB port |
| psel, penable, pwrite | in | 1 | APB3 |
| paddr | in | 8 | APB3 byte address |
| pwdata | in | 32 | APB3 |
| prdata | out | 32 | APB3 |
| pready | out | 1 | APB3, tied to 1 |
| pslverr | out | 1 | APB3 |
| ctle_cal | out | 1 | rx_lane cal |
| ctle_code | out | 3 | rx_lane c2 c1 c0 |
| th0_code .. th3_code | out | 9 | rx_lane s0code8..s0code0 .. s3code8..s3code0 (two's complement) |
| f0en, f0val, f1en, f1val | out | 1 | rx_lane f0en f0val f1en f1val |
| word | out | 16 | the gearbox's word, for the host |

- Bit order: rx_gearbox puts the earlier byte in word[7:0], so word[0] is the earliest bit of a
  word and word[15] the latest. In a word, odd bits are phase-0 decisions and even bits phase-180
  decisions, and the bit before word[0] is word[15] of the previous word.
- Slicer k of the logic (th{k}_code, TRIM{k}, TH{k}, LEVEL{k}) is slicer k of the quad: 0 = A0+,
  1 = A0-, 2 = A1+, 3 = A1-.
- The gearbox changes word half a clk125 period after each clk125 edge, and rx_logic registers it
  on the clk125 edge before any other use. The first byte after reset is taken on the third ck250
  edge after rst_n rises, where clk125 first rises.
- A simulation of rx_logic must give the synchronised reset a falling edge, because clk125 does not
  run during reset and the flops reset on that edge. A simulator that starts every flop at 0 must
  hold rst_n high for two ck250 periods before it drops it.

## Channel
`channel/channel.spice` (generated, with its generator under tools/) holds
`.subckt luavel_channel txp txn padp padn`: the 100 nF AC caps at the transmitter, the coupled
stripline, the connector 8 cm before the receiver and that 8 cm to the pads. Ground is node 0.
The bench transmitter drives txp/txn through 50 ohm a side with 80 ps edges, 800 mVppd, and sits at
0 mVd until its first bit.
