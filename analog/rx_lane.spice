************************************************************************************
* rx_lane.spice          receiver slice from the pads to the 8-bit word
************************************************************************************
* This level includes nothing. A deck includes the cells' netlist, rx_slicer_bank and then this
* file. Each block has its own supply pin so that the benches can sum power block by block.

.subckt rx_lane padp padn ck0_in ck180_in rstb cal c2 c1 c0
+ s0code8 s0code7 s0code6 s0code5 s0code4 s0code3 s0code2 s0code1 s0code0
+ s1code8 s1code7 s1code6 s1code5 s1code4 s1code3 s1code2 s1code1 s1code0
+ s2code8 s2code7 s2code6 s2code5 s2code4 s2code3 s2code2 s2code1 s2code0
+ s3code8 s3code7 s3code6 s3code5 s3code4 s3code3 s3code2 s3code1 s3code0
+ f0en f0val f1en f1val ib_ctle ib_dac0 ib_dac1 ib_dac2 ib_dac3
+ rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 ck250
+ vdd_pad vdd_term vdd_ctle vdd_clk vdd_div vdd_dac vdd_slicer vdd_demux vss

* --- front end
Xpadp padp rxp vdd_pad vss rx_pad
Xpadn padn rxn vdd_pad vss rx_pad
Xterm rxp rxn vcm vdd_term vss rx_term
Xctle rxp rxn ctlep ctlen cal c2 c1 c0 ib_ctle vdd_ctle vss rx_ctle
Cwrxp rxp vss 8f       $ 40 um from the pad strap to the termination and the CTLE gates
Cwrxn rxn vss 8f       $ 40 um, matched
Cwctp ctlep vss 10f    $ 50 um from the CTLE outputs to the slicer bank's input bus
Cwctn ctlen vss 10f    $ 50 um, matched

* --- clocks and load enable
Xclk ck0_in ck180_in ck0 ck0b ck180 ck180b vdd_clk vss rx_clkbuf
Xdiv1 ck0 ck0b ck500 ck500b rstb vdd_div vss rx_div2
Xdiv2 ck500 ck500b ck250 ck250b rstb vdd_div vss rx_div2
Xldg ck0 ck0b ck500 ck250 ld rstb vdd_div vss rx_ldgen
Cwck250 ck250 vss 20f  $ 100 um from the second divider to the logic's clock pin

* --- slicers and threshold DACs
Xbank ctlep ctlen
+ s0code8 s0code7 s0code6 s0code5 s0code4 s0code3 s0code2 s0code1 s0code0
+ s1code8 s1code7 s1code6 s1code5 s1code4 s1code3 s1code2 s1code1 s1code0
+ s2code8 s2code7 s2code6 s2code5 s2code4 s2code3 s2code2 s2code1 s2code0
+ s3code8 s3code7 s3code6 s3code5 s3code4 s3code3 s3code2 s3code1 s3code0
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ck0 ck0b ck180 ck180b f0en f0val f1en f1val d0 d180
+ vdd_dac vdd_slicer vss rx_slicer_bank
Cwd0 d0 vss 6f         $ 30 um from the quad to the phase-0 demux
Cwd180 d180 vss 6f     $ 30 um from the quad to the retiming latch

* --- demux
* d180 is retimed into the ck0 domain and both phases load on one ck0 edge. Each ck0 cycle pairs
* the phase-180 bit with the phase-0 bit 500 ps after it, which puts the earliest bit in rxd0.
Xrt d180 ck0 ck0b d180r vdd_demux vss rx_retime
Xdm0 d0 ck0 ck0b ld rxd7 rxd5 rxd3 rxd1 rstb vdd_demux vss rx_demux4      $ q(i) -> rxd[2i+1]
Xdm1 d180r ck0 ck0b ld rxd6 rxd4 rxd2 rxd0 rstb vdd_demux vss rx_demux4   $ q(i) -> rxd[2i]
Cwd180r d180r vss 4f   $ 20 um from the retiming latch to its demux

* --- word to the logic
Cwrxd0 rxd0 vss 20f    $ 100 um from the demux to the logic, each bit
Cwrxd1 rxd1 vss 20f
Cwrxd2 rxd2 vss 20f
Cwrxd3 rxd3 vss 20f
Cwrxd4 rxd4 vss 20f
Cwrxd5 rxd5 vss 20f
Cwrxd6 rxd6 vss 20f
Cwrxd7 rxd7 vss 20f
.ends rx_lane
