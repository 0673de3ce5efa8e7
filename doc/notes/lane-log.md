# Lane: integration log (release 1)

Which blocks went into the lane and what broke, in order. Scratch runs are under build/lane/
(not committed); each line names the run.

## 1. Behavioural lane

All cells as stand-ins from benches/behavioural/ (B sources, ideal switches), the channel a
stand-in too (100 nF, a 1 ns LC ladder, two RC sections a side):
`build/bin/lane --stand-in all,luavel_channel,rx_slicer_bank` with a scratch tt header
(build/lane/bh). PRBS7, 296 bits compared, 0 errors, eye 336 mV at placeholder codes, 32 s.

- First try: the channel stand-in used ideal T lines; ngspice stopped at the first transmitter
  edge ("timestep too small ... node txp"). Replaced by an LC ladder; it ran. Stand-in only, the
  real channel is chgen's.

## 2. Transistor blocks swapped in

| step | real blocks | stand-ins left | run | result |
|---|---|---|---|---|
| pulse 1 | pad, term, ctle, clkbuf, div2, ldgen, retime, quad, demux4 | thdac, slicer_bank level, channel | build/lane/mix1, `--pulse` | ran; 30 ns in 230 s |
| pulse 2 | the same and the channel (channel/channel.spice) | thdac, slicer_bank level | build/lane/mix2, `--pulse` | CTLE code 4: cursor 244 mV at 3.24 ns after the bit's start, h1 -7.4 mV, residual ISI (h-1, h2..h12) 34 mV; ck0_in to ck0 at the quad 284 ps |

- rx_retime and rx_ldgen are cells of their own in analog/ but are not in signoff's netlist
  (they are neither listed nor included by a listed cell): the signoff run of `lane` stopped with
  "the netlist defines no subckt rx_retime". Open: they must reach the netlist (included by
  rx_demux4.spice, or listed); the lane will not include analog/ files itself.

## 3. Run time

See lane-runtime.md.
