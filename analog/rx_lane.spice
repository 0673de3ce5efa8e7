* rx_lane: the whole receiver slice, pads to the 8-bit word at 250 MHz. A level above the leaf
* cells: it instantiates them by name and includes nothing (a deck includes the cells' netlist,
* rx_slicer_bank and then this file).
*
*   padp/padn -> rx_pad x2 -> rx_term (vcm) -> rx_ctle -> rx_slicer_bank (quad + 4 rx_thdac)
*   ck0_in/ck180_in -> rx_clkbuf -> ck0, ck0b, ck180, ck180b
*   ck0 -> rx_div2 -> ck500 -> rx_div2 -> ck250;  rx_ldgen(ck0, ck500, ck250) -> ld
*   d0 -> rx_demux4 (phase 0);  d180 -> rx_retime (open while ck0 is high) -> rx_demux4 (phase 180)
*
* Word bit order (rx_demux4's header): each ck0 cycle pairs the phase-180 bit with the phase-0
* bit 500 ps after it, so rxd0 is the earliest bit received and rxd7 the latest:
*   rxd[2i] = q(i) of the phase-180 demux,  rxd[2i+1] = q(i) of the phase-0 demux.
* The gearbox (rtl/rx_gearbox.sv) keeps that order: word[0] earliest, word[15] latest.
* ck250 rises mid-way through the words' stable 4 ns (rx_ldgen's header).
*
* Ports (in order):
*   padp padn            the pads (channel side)
*   ck0_in ck180_in      1 GHz half-rate clocks, CMOS levels, from the bench
*   rstb                 active-low reset of the dividers, ld generator and demuxes
*   cal c2 c1 c0         CTLE calibration mode and boost code (CMOS)
*   s0code8..s0code0 .. s3code8..s3code0   the four threshold DAC codes, two's complement:
*                        s0 = A0+ (+h1, ck0), s1 = A0- (-h1, ck0), s2 = A1+ (ck180), s3 = A1-
*   f0en f0val f1en f1val  select-latch forcing (CMOS)
*   ib_ctle ib_dac0 .. ib_dac3   100 uA sunk into each block's bias pin (a Norton source each)
*   rxd7 .. rxd0 ck250   the 8-bit word and its clock to the logic
*   vdd_pad vdd_term vdd_ctle vdd_clk vdd_div vdd_dac vdd_slicer vdd_demux   one supply a block,
*                        so the bench sums power block by block (vdd_div feeds both dividers and
*                        the ld generator; vdd_demux both demuxes and the retiming latch)
*   vss
*
* Wires between blocks are estimated at about 0.2 fF/um (Cw*, length beside each); the loads
* inside each block are that block's own.

.subckt rx_lane padp padn ck0_in ck180_in rstb cal c2 c1 c0
+ s0code8 s0code7 s0code6 s0code5 s0code4 s0code3 s0code2 s0code1 s0code0
+ s1code8 s1code7 s1code6 s1code5 s1code4 s1code3 s1code2 s1code1 s1code0
+ s2code8 s2code7 s2code6 s2code5 s2code4 s2code3 s2code2 s2code1 s2code0
+ s3code8 s3code7 s3code6 s3code5 s3code4 s3code3 s3code2 s3code1 s3code0
+ f0en f0val f1en f1val ib_ctle ib_dac0 ib_dac1 ib_dac2 ib_dac3
+ rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 ck250
+ vdd_pad vdd_term vdd_ctle vdd_clk vdd_div vdd_dac vdd_slicer vdd_demux vss

* --- front end: pads, termination, CTLE
Xpadp padp rxp vdd_pad vss rx_pad
Xpadn padn rxn vdd_pad vss rx_pad
Xterm rxp rxn vcm vdd_term vss rx_term
Xctle rxp rxn ctlep ctlen cal c2 c1 c0 ib_ctle vdd_ctle vss rx_ctle
Cwrxp rxp vss 8f       $ 40 um from the pad strap to the termination and the CTLE gates
Cwrxn rxn vss 8f       $ 40 um, matched
Cwctp ctlep vss 10f    $ 50 um from the CTLE outputs to the slicer bank's input bus
Cwctn ctlen vss 10f    $ 50 um, matched

* --- clocks: buffer, dividers, load enable
Xclk ck0_in ck180_in ck0 ck0b ck180 ck180b vdd_clk vss rx_clkbuf
Xdiv1 ck0 ck0b ck500 ck500b rstb vdd_div vss rx_div2
Xdiv2 ck500 ck500b ck250 ck250b rstb vdd_div vss rx_div2
Xldg ck0 ck0b ck500 ck250 ld rstb vdd_div vss rx_ldgen
Cwck250 ck250 vss 20f  $ 100 um from the second divider to the logic's clock pin

* --- slicers with their threshold DACs, and the select latches
Xbank ctlep ctlen
+ s0code8 s0code7 s0code6 s0code5 s0code4 s0code3 s0code2 s0code1 s0code0
+ s1code8 s1code7 s1code6 s1code5 s1code4 s1code3 s1code2 s1code1 s1code0
+ s2code8 s2code7 s2code6 s2code5 s2code4 s2code3 s2code2 s2code1 s2code0
+ s3code8 s3code7 s3code6 s3code5 s3code4 s3code3 s3code2 s3code1 s3code0
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ck0 ck0b ck180 ck180b f0en f0val f1en f1val d0 d180
+ vdd_dac vdd_slicer vss rx_slicer_bank
Cwd0 d0 vss 6f         $ 30 um from the quad to the phase-0 demux
Cwd180 d180 vss 6f     $ 30 um from the quad to the retiming latch

* --- demux: d180 retimed into the ck0 domain, both phases loaded on one ck0 edge
Xrt d180 ck0 ck0b d180r vdd_demux vss rx_retime
Xdm0 d0 ck0 ck0b ld rxd7 rxd5 rxd3 rxd1 rstb vdd_demux vss rx_demux4      $ q(i) -> rxd[2i+1]
Xdm1 d180r ck0 ck0b ld rxd6 rxd4 rxd2 rxd0 rstb vdd_demux vss rx_demux4   $ q(i) -> rxd[2i]
Cwd180r d180r vss 4f   $ 20 um from the retiming latch to its demux

* --- the word to the logic, earliest bit in rxd0 (see above)
Cwrxd0 rxd0 vss 20f    $ 100 um from the demux to the logic, each bit
Cwrxd1 rxd1 vss 20f
Cwrxd2 rxd2 vss 20f
Cwrxd3 rxd3 vss 20f
Cwrxd4 rxd4 vss 20f
Cwrxd5 rxd5 vss 20f
Cwrxd6 rxd6 vss 20f
Cwrxd7 rxd7 vss 20f
.ends rx_lane
