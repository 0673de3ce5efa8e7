# Flow: ripple chains of the kit's adder cells missed setup by 6.8 ns

What failed: the first run of `make flow` reached clock tree synthesis with 582 endpoints failing
setup at the slow corner (sky130_fd_sc_hd ss_100C_1v60, 5% derate). After placement the worst
slack was -6.76 ns, from the LMS engine's target through the training sum into th2_code, and the
32-bit counters of the checker missed by 2.8 to 4.2 ns. The repair after the tree moved the worst
slack only to -6.47 ns, and the run was stopped there.

Cause: the stock synthesis script maps every adder to the kit's full- and half-adder cells
(ADDER_MAP_FILE), which chains them as ripple carries. One sky130_fd_sc_hd__fa_2 carry takes 0.8
to 0.9 ns at the slow corner, so a 10-bit sum alone took about 8 ns, and the repair cannot
restructure a chain.

Fix: flow/config.mk sets ADDER_MAP_FILE empty, so the adders are mapped by ABC with the rest of
the logic. On the synthesised netlist, timed alone
at the slow corner with ideal clocks, the worst register path went from -9.65 ns to -1.36 ns for
568 more cells (5,673 from 5,145) and about the same area (52,856 um2 from 52,206 um2).
