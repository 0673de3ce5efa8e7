* rx_thdac_cell: one current-steering cell of the threshold DAC: n unit sinks of IREF/1024
* (about 98 nA each, gate line vbn from the DAC's unit diode) under one cascode (gate vbc),
* steered by a switch pair into vthn (on = 1, raises vthp - vthn) or vthp (onb = 1).
* on and onb are complementary CMOS levels.
* Ports: on onb vthp vthn vbn vbc vss; parameters n = number of units (1 .. 128),
* lu = the unit sink's length in um (the DAC's unit diode uses the same).
.subckt rx_thdac_cell on onb vthp vthn vbn vbc vss n=1 lu=16
* unit sink: W/L = 0.5/16 puts 98 nA in moderate inversion (gm/I near 9 /V); 8 um2 a unit
* keeps its Vt sigma near 1.7 mV (the kit's 3.36 mV*um over sqrt(WL), times its narrow-width
* term 1.46 at 0.5 um), about 1.6% of its current. The carry into the DAC's 128-unit
* thermometer cells (128 units against 127) sets the worst DNL: in the six mismatch runs at tt
* it reached 0.72 LSB with 0.5/16 and 1.28 LSB with 0.5/8 (see the note dac-lane-cost).
Xcs nc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l={lu} ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={n} m={n}   $ n units
* cascode: holds the sinks' drains (nc, n x 0.15 um2 of junction) still while the switch
* node ns follows whichever output takes the current. Without it, a full-scale step moved ns
* by 0.16 V, which kicked vbn through the sinks' overlap by 1 mV (2% of every unit) and hung
* the array's junctions on the lower output: settling took 63 ns at ss. Sized for its current
* (0.125 um a unit, 0.42 um at least) so that its VGS stays near Vt and leaves nc >= 0.25 V.
Xcc ns vbc nc vss sky130_fd_pr__nfet_01v8 w={max(0.42, n*0.125)} l=0.5 ad={max(0.42, n*0.125)*0.29} as={max(0.42, n*0.125)*0.29} pd={2*(max(0.42, n*0.125)+0.29)} ps={2*(max(0.42, n*0.125)+0.29)}   $ cascode, one device
* switches: minimum devices; at up to 12.5 uA (a 128-unit cell) an on switch (VGS near 1 V)
* drops some tens of mV, inside the cascode's headroom (the full range holds at ss), and their
* drain capacitance on the outputs stays near 0.5 fF each. Off switches have VGS <= -0.5 V: no
* leakage worth counting.
Xswn vthn on ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ to vthn when on
Xswp vthp onb ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ to vthp when off
* estimated wire loads (about 0.2 fF/um)
Cwnc nc vss {0.2f*n + 1f}   $ drain strap along the n sinks (about 1 um a unit) and 5 um to the cascode
Cwns ns vss 1f              $ 5 um from the cascode to the two switches
.ends rx_thdac_cell
