************************************************************************************
* rx_thdac_cell.spice    threshold DAC steering cell of n unit sinks
************************************************************************************
.subckt rx_thdac_cell on onb vthp vthn vbn vbc vss n=1 lu=16

* --- unit sinks
* Each unit is 0.5/16 for 98 nA in moderate inversion (gm/I near 9 /V), and 8 um2 keeps its Vt
* sigma near 1.7 mV (1.6% of its current, with the kit's narrow-width term of 1.46). The carry
* into the 128-unit cells sets the worst DNL, which reached 0.72 LSB with 0.5/16 and 1.28 LSB
* with 0.5/8 in six mismatch runs at tt (note dac-lane-cost).
Xcs nc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l={lu} ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={n} m={n}   $ n units

* --- cascode
* It holds the sinks' drains still while ns follows whichever output takes the current. Without
* it a full-scale step moved ns by 0.16 V, kicked vbn by 1 mV (2% of every unit) through the
* sinks' overlap and hung the array's junctions on the lower output, and settling took 63 ns at
* ss.
Xcc ns vbc nc vss sky130_fd_pr__nfet_01v8 w={max(0.42, n*0.125)} l=0.5 ad={max(0.42, n*0.125)*0.29} as={max(0.42, n*0.125)*0.29} pd={2*(max(0.42, n*0.125)+0.29)} ps={2*(max(0.42, n*0.125)+0.29)}   $ cascode, 0.125 um a unit (0.42 at least): VGS near Vt leaves nc at 0.25 V or more

* --- switches
* An on switch of a 128-unit cell drops some tens of mV at 12.5 uA, inside the cascode's
* headroom at ss. Off switches have VGS of -0.5 V or less and no leakage worth counting.
Xswn vthn on ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ to vthn when on, minimum: about 0.5 fF on the output
Xswp vthp onb ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ to vthp when off

* --- estimated wire loads
Cwnc nc vss {0.2f*n + 1f}   $ drain strap along the n sinks (about 1 um a unit) and 5 um to the cascode
Cwns ns vss 1f              $ 5 um from the cascode to the two switches
.ends rx_thdac_cell
