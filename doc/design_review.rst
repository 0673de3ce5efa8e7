Design review of the plan
=========================

The plan (the architecture: blocks, ports and budgets) was reviewed before any design work by
reviewers who had only the requirements and the plan; each finding below was checked against the
plan's own numbers before it was accepted, and the plan was fixed. A second review of the plan
added two cases (S1, S2). No requirement was eased. "Built" means the test or run exists in this
tree and runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R1
     - blocker
     - An 8-bit threshold DAC at the lowest LSB reaches only about +190 mV, below the (1,1) level
       a+h1 plus trim; sign-sign LMS sticks at the code end with no flag and data mode fails while
       status says trained.
     - 9-bit signed DAC, LSB 2.5 mV +-20% from IREF times a replica of the CTLE load; range
       >= +-400 mV at the smallest LSB; the logic flags a clipped code; training stops with the
       cause 'level at range end'.
     - Built: bench ``dac`` prints the LSB and both range ends at tt, ss, ff (rows dac_lsb_low,
       dac_lsb_high, dac_range_pos, dac_range_neg, dac_monotonic); bench ``model`` prints the largest
       trained \|trim + level\| at CTLE code 7 at each corner (row model_levels_in_range); the logic
       bench's case level_beyond ends in 'level at range end'.
   * - R2
     - serious
     - A calibration short across the CTLE outputs needs a 26-39 ohm switch whose capacitance drops
       the pole to 1-1.5 GHz, and still leaves +-6-13 mVd of live signal: the trim vote is a coin toss.
     - In cal the CTLE steers both tail currents into a dummy pair whose drains split equally
       between the loads: >= 50 dB rejection with no big switch on the outputs.
     - Built: bench ``ctle`` in cal with 800 mVppd PRBS7 at the input prints cal_out_mvpp (row
       ctle_cal, <= 1 mVppd), and its ac runs have the cal devices in place. The model calibrates
       with the far end sending at every corner (benches model and lane), with the cal leak that the
       block benches measure; the logic bench's case cal_far_end_sending does so at -50 dB.
   * - R3
     - serious
     - 100 nF AC caps into 2 x 50 ohm take 10 us to charge; a transmitter that starts on its first
       bit leaves a -400 mVd baseline at the pad and half the bits fail.
     - The bench transmitter sits at 0 mVd until its first bit, so the caps start uncharged.
     - Built: the lane prints mean_pad_mvd over the compared bits (rows pad_baseline_low and
       pad_baseline_high, within +-10 mVd); the PWL writer's test checks that its first value is the common mode at 0 mVd.
   * - R4
     - serious
     - One ck250 edge loading both 1:4 demuxes leaves about 340 ps while the two dividers spread its
       arrival by about 0.8 ns from ff to ss: at ss the word pairs the wrong bits.
     - d180 is retimed into the ck0 domain, both shift registers move on ck0, one load enable
       sampled on ck0 loads all eight outputs on one edge; ck250 rises mid-way through the stable word.
     - Built: bench ``demux`` (demux with dividers, load enable and retiming latch) prints the setup
       and hold of every capture at tt, ss, ff (rows demux_setup, demux_hold, demux_errors, demux_bits);
       the lane compares whole 16-bit words in order with the bits sent.
   * - R5
     - serious
     - The model's noisy 1e6-UI eye is 0.12-0.15 UI narrower than the lane's noiseless 254-bit eye, so
       width agreement fails with both sides right.
     - The model runs twice: with noise and jitter for hmargin, and noise- and jitter-free on the
       lane's own PRBS7 sequence and sampling phase for the compared eye.
     - Built: the model's known-answer tests (Rj = 0 gives the ISI-only width of the pulse, Rj and
       DCD narrow it by the expected amounts) and the rows agree_height and agree_width, from the
       lane's waveform and the model's noise-free run on the same bits and sampling phase.
   * - R6
     - serious
     - At a 120 mVppd target each 40 mVd half-eye cannot hold offset, overdrive and noise; the
       horizontal closures at 1e-12 leave hmargin about 0.26 UI at ss.
     - Targets at ss, noise- and jitter-free: >= 160 mVppd and an ISI-only width >= 0.6 UI; clock
       duty plus 0/180 skew <= 10 ps; the closures are listed in the budget.
     - Built: the lane prints eye_height_mv at the selected slicer; bench ``model`` prints the
       ISI-only width and each closure term beside hmargin at every corner (row hmargin).
   * - R7
     - serious
     - The PRBS7 checker's feedback predicts 0 from 0, so an idle input or a stuck slicer 'locks';
       training never moves and times out with the wrong cause.
     - Lock needs a seed that is not all zeros and at least 8 transitions in the window; an idle or
       stuck input times out with the cause 'no transitions'.
     - Built: logic-bench cases idle_quiet and stuck0 (rxd forced to 0 as the cal pin falls) end with
       'no transitions'; idle (with noise, so the decisions toggle) ends in a lock time-out without
       locking; stuck0_from_reset fails calibration first. Planted fault
       checker_lock_without_transitions fails row logic_failures.
   * - R8
     - serious
     - Thresholds trained at -40 C and run at 125 C move by about 20 mV: the CTLE's gm falls 25% and
       a plain IREF x R LSB rises 9%.
     - The DAC's full scale follows the CTLE's load; the rest is budgeted in the model and the
       datasheet states the temperature step after which the driver retrains.
     - Built: the DAC replicates the CTLE's load (bench ``dac`` at tt, ss, ff); ``make
       model-temperature`` makes block data at -40, 0, 27, 75 and 125 C at each process, brings the
       model up with the C driver at one temperature, runs it at the others with the codes held and
       retrains it. No held case counted an error; at ss a step over 98 C loses more than the
       budget's drift allowance, and the datasheet states that retrain step (note review-r8).
   * - R9
     - minor
     - The CTLE's own offset (about 3 mV sigma) lies outside the offset trim.
     - Each speculative slicer tracks the two levels of its own patterns and sets its threshold at
       their midpoint.
     - Built: logic-bench case ctle_offset, 10 mV of CTLE offset outside the trim, thresholds
       checked within 2 mV of their targets. The "+" slicers land one 2.5 mV code low (47.5 mV against
       50 mV): a listed miss of the logic bench (tests/cases/logic/listed_misses).
   * - R10
     - minor
     - CI time: about 27 of 30 minutes are spent; a CTLE sweep or a fault on the lane would overrun.
     - The CTLE sweep runs in the model only; faults aim at short benches; every bench's cost is
       counted before it grows.
     - Built: .ci/run prints each stage's time and the whole.
   * - S1
     - serious
     - At ss with D = 440 ps, d180 is valid at 940 ps; a retiming latch open while ck0 is low leaves
       60 ps before the shift register's edge at 1000 ps, less than the 50 ps setup margin plus the
       latch's own delay; waiting for 2000 ps fails as the latch reopens at 1500 ps.
     - The d180 retiming latch is open while ck0 is high: it passes d180 between 1000 and 1500 ps
       and holds it for the edge at 2000 ps; the bit order follows (rx_demux4's header).
     - Built: bench ``demux`` runs with D = 440 ps at tt, ss, ff and prints the setup and hold of
       every capture; the lane's word compare fixes the bit order.
   * - S2
     - serious
     - The termination bias charges 2 x 100 nF through about 3.8 kohm at vcm (about 0.76 ms); at
       power-up the pads start near 0 V, so a short lock time-out fails a good link and a long one
       trains while the common mode still moves.
     - The driver waits for vcm to settle (at least five time constants) after power-up or a
       far-end common-mode step, before lock; the datasheet states the time.
     - Built: bench ``cmstart`` starts from discharged caps and prints vcm_tau_us and
       vcm_settle_ms (row cm_settle: within the driver's 8 ms wait). The driver (fw/luavel.c) waits
       8 ms before its first register write; its tests check the wait (model/tests/test_driver.cpp).

Review of release 1
-------------------

The lane as landed in release 1 was read from its netlists, benches and waveforms. Each finding has
the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - L1
     - serious
     - The unrolled tap was idle: codes came from one typical pulse and every corner ran with
       +-1 LSB thresholds, so no run showed the select latches cancelling ISI.
     - The codes (trims, +-h1 levels, CTLE code) come from the logic trained on the model at each
       corner; a bench drives the slicer bank with a pattern that slicing at 0 cannot resolve; the
       model scans the CTLE codes with the tap trained and off.
     - Built: bench ``dfe`` (60 mV cursor, 100 mV h1, PRBS7 at 2 Gb/s; rows dfe_errors, dfe_bits,
       dfe_notap_errors at tt, ss, ff); bench ``model`` prints the margin scan (scan_* figures and
       doc/plots/model_margin_scan_ss.png); the lane runs on the logic's codes.
   * - L2
     - serious
     - The offset and slicer benches drove the slicers from ideal sources, so the trim step and
       kickback were not those of rx_thdac.
     - The offset bench drives the quad from rx_ctle in cal and its thresholds from rx_thdac, with
       mismatch, and searches the trim as rx_offset_cal does; the slicer bench takes its thresholds
       from rx_thdac.
     - Built: bench ``offset`` (rx_ctle in cal, four rx_thdac, the logic's SAR trim search, 10
       mismatch samples at tt, ss, ff; rows offset_residual and offset_raw) and bench ``slicer`` with
       its thresholds from rx_thdac (row decision_time at ss). The slicer bench gives no figures at
       ff (pending find:slicer:ff_cases), and the residual is set by the CTLE's offset in cal
       (pending budget:offset:residual).
   * - L3
     - minor
     - The lane costs 15 to 21 minutes a corner, and CI would pass 30 minutes once the model runs
       in front of it.
     - Count the lane's cost and keep the model and block benches short.
     - Built: the lane prints ngspice_analysis_s, ngspice_timepoints and ngspice_equations;
       .ci/run prints each stage's time and the run's total CPU minutes. The lane itself is not
       cut further in this release (pending budget:lane:cost).
   * - L4
     - minor
     - No bench measured the pad's 200 fF.
     - A bench measures it.
     - Built: bench ``pad`` at tt, ss, ff (rows pad_cap_low, pad_cap_high).
   * - L5
     - serious (usability)
     - ``make setup lane-tt`` ran the lane and then exited with an error before drawing the eye,
       because signoff returned non-zero for the unmeasurable agreement rows.
     - The target draws the eye whenever the lane ran and fails only on a missed row; with the
       model in the lane bench every lane row is measured.
     - Built: Makefile target lane-tt; both README commands are run on a clean clone with an empty
       HOME before the release is resolved.

Review of releases 2 and 3
--------------------------

The lane on the logic's codes and the drawn quad were read from the netlists, the logic, the driver,
the flow's scripts and the waveforms of a whole sign-off run on a clean clone. The findings are
below, in the order of their ids.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - L6
     - serious
     - The lane's operating point at ff needed source stepping after both gmin methods failed, and
       a longer copy of the deck converged at none: ngspice's transient op then started the run
       with the pads at 0.49 V, held there by the AC caps, and the run did not fail.
     - Initial guesses from the block benches, and the log check of the block benches for the
       lane too, which now fails a convergence aid that started or failed without completing (the
       transient op included). The guesses alone did not avoid stepping (note
       lane-operating-point): the lane finds its operating point in a deck of its own first and
       gives every chip node of it to the transient as an initial guess.
     - Built: rows lane_op_aids, lane_op_pads, lane_op_vcm, lane_op_ctle and lane_op_dac on the
       operating-point pass (L17, in place of lane_op_direct), pad_cm_start and pad_cm_end (pads within 10 mV of 0.62 vdd at the start and end of the compared bits) and
       ctle_out_cm (CTLE output within 30 mV of the ctle deck's operating point) at tt, ss, ff;
       tools/tests/test_check_log.cpp; the lane at every corner on the C driver's codes.
   * - L7
     - moderate
     - The model ended the channel in an ideal 50 ohm and 200 fF a side at every corner, against
       101.6 / 120.6 / 85.3 ohm differential at tt / ss / ff, and left out a dip of about 10 mV
       at the CTLE output before the clock crossing: a 14% eye-height error at ff.
     - The block benches measure the termination's resistance and the input capacitance at the
       pads, and the kickback at the clock crossing, at the corner; the model ends the channel in
       them and applies the kickback at the sampling instant (notes model-pad-load,
       model-kickback).
     - Built: the lane prints its cursor, precursor and first two post-cursors, fitted to its
       samples, beside the model's (lane_* and model_* figures, cursor_ratio); rows agree_height
       and agree_width at tt, ss, ff on the driver's code.
   * - L8
     - serious
     - The PRBS7 checker never lost lock: after one dropped bit it counted about 50% errors for
       ever, the sequence stayed in data mode, and the driver's sweep would find every CTLE code
       closed.
     - In data mode the lock is dropped when more than 4 of the 16 bits of a word are wrong in 4
       words running, and the checker re-seeds from the received bits; STATUS[31:24] counts the
       losses, and ERRORS and BITS count only while the lock holds. The driver takes a lock lost
       during a count as errors at that offset (notes logic-checker-slip-phases,
       logic-checker-driver-count).
     - Built: tb_rx_prbs7_chk (a slip at each of the 127 positions re-locks within 10 words,
       bursts and random errors at 1e-3 and 1e-2 keep the lock); logic-bench cases bit_slip
       (slips counted, errors stop growing) and short_burst (lock kept, every error counted); the
       driver's count beyond the eye on the fake and on the Verilated logic.
   * - L9
     - minor
     - Inverted PRBS7 (a swapped pair) never locked and ended as a lock time-out, which cannot be
       told from a closed eye.
     - The checker also locks when two words running miss every prediction, sets STATUS[14], and
       runs its reference in that polarity.
     - Built: tb_rx_prbs7_chk (inverted lock, reference and counts); logic-bench case inverted
       (locked, flag set, 0 errors in 100,000 UI).
   * - L10
     - serious
     - The reset was released straight into the clk125 divider, so a release near a ck250 edge
       could give every clk125 flop a runt clock.
     - A two-flop synchroniser on ck250 asserts at once and releases two edges later, ahead of
       the divider and the clock gate, which stays shut in reset (note logic-reset-sync).
     - Built: tb_rx_gearbox and tb_rx_logic_reset release the reset at 0 to 3.5 ns after a ck250
       edge in steps of 0.5 ns; each checks the framing or every register's reset value, that
       clk125 first rises on the third ck250 edge after the release, and (gearbox) that every
       clk125 pulse is 2 ns wide and 8 ns from the last.
   * - L11
     - serious
     - clk125 came from a flip-flop through its own tree, 4.8 ns after ck250 at the slow corner;
       the repair left 49 hold endpoints unrepaired, and the sequencer's time-out compare missed
       setup by 0.374 ns.
     - clk125 is ck250 through the library's clock gate (a generated clock with -edges {1 2 5}),
       the gate's enable from a flop of its own, the gearbox's ck250 branch balanced against the
       gate's leaves by clock buffers as far as that enable allows, the sequencer's expiry in a
       flop, and one register or multiplexer moved on each path that the slow corner still missed
       (notes flow-clock-gate, flow-seq-timeout, flow-setup-paths).
     - Built: bench flow in luavel.toml, the whole flow with each corner timed in its own session;
       rows flow_setup, flow_hold and flow_violations.
   * - L12
     - minor
     - The driver's tests missed two cause names swapped, a cause mapped to another and the
       tie-break flipped, and never exercised causes 1, 3 and 5 or an unknown cause; the sweep
       ranked codes by the width of the scan.
     - The sweep ranks codes by min(high, -low), a tie keeping the lower code; one test for each
       cause (note driver-ranking-and-causes).
     - Built: model/tests/test_driver.cpp: causes 1 to 6 on real paths of the Verilated logic,
       causes 0, 7 and 15 on the register fake, every result's value and name, and the ranking and
       tie-break on lopsided scans in both orders; each of the four changes above fails a test.
   * - L13
     - moderate
     - CI took 2107 s on a clean clone, over its 30 minutes; the ff lane was the long pole with
       3.5 minutes of block benches, 4 minutes of operating point and 28 of transient.
     - The block benches' decks run side by side, the operating point takes no stepping in the
       transient, and the lane simulates 16 bits fewer after the compared ones (the words lag the
       bits sent by 19 bits), with no simulator option changed.
     - .ci/run prints each stage's time: the clean-clone runs of b28a287 and 7aaa423 took 1566
       and 1406 s (171.7 and 157.3 CPU minutes), with the lane at ff the long pole; the lane asks for a higher scheduling
       priority, since every other bench runs beside it.

Review of the lane on the driver's codes and the logic's flow
-------------------------------------------------------------

The lane on the driver's codes and the routed logic were read from a whole sign-off run on a clean
clone of df87dad with an empty HOME (SIGNOFF PASS on both configurations, 1980 s, 216.5 CPU
minutes), from a static timing session on that run's routed logic timed from its ports, from the
lane's waveforms refitted outside the project, from checker cases that no bench of the project
runs, and from a reading of the changes since f3c2298 with a short Icarus run. Each finding has the
run that shows it. Each test below came with its fix, and each is covered in the release run of
9d44c37: ``.ci/run`` on a clean clone of commit 9d44c37 with an empty HOME, then
``signoff run ... --release`` on both configurations in the same clone, whose figures are those of
the sign-off run. There the port rows of L14 gave rxd +1.584 / +0.723 ns, word +2.250 / +2.262 ns
and the APB port +0.540 / +0.288 ns (setup / hold, worst of the slow and fast corners), the logic
bench passed data_entry_settle (L15) with 0 failures in 15 cases, tb_rx_logic_reset passed its 60
checks in ``make check`` (L16), lane_op_aids was 0 and lane_op_pads, lane_op_vcm, lane_op_ctle and lane_op_dac lay
within 0.07 mV at every corner (L17), the model test of L18 passed among the 220 C++ cases of ``make check``, and CI took
1738 s (L19).

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - L14
     - serious
     - The logic takes rxd while rxd changes at the slow corner. rxd changes 1.5 to 2.5 ns after
       the ck250 port's edge (the SDC's own window), but on the routed layout the gearbox flops
       that take it are clocked 1.93 ns after that port at ss, 100 C, 1.60 V, through six
       balancing buffers. Timed from the port, hold is +0.02 ns without derate and -0.14 ns with
       the 5% derate and the 0.05 ns hold uncertainty (gearbox.word[10]). The flow bench reported
       +0.156 ns because its SDC counts every port budget from the mean clock arrival at the
       registers. word and the APB port are timed the same way, while the host takes them on the
       clk125 that it receives at the port.
     - The SDC times rxd from the ck250 port, and word and the APB port (pready and prdata
       included) from a generated clock on the clk125 output port. rxd, the byte
       register and word are clocked from a short branch of ck250 at the port, and the
       load of word from ph on the balanced tree.
     - Built: rows flow_rxd_setup, flow_rxd_hold, flow_word_setup, flow_word_hold,
       flow_apb_setup and flow_apb_hold of bench flow (at least 0 ns, the worse of the slow and
       fast corners, each timed in its own session), and ck250's latency at the rxd capture flops
       at each corner, which the bench prints (rxd_latency_slow_ns, rxd_latency_fast_ns);
       tools/tests/test_flow_ports.cpp for the port report's reading.
   * - L15
     - moderate
     - Counting in data mode starts before the data codes have settled. The hold-off (LMS[15:12],
       10 clk125 cycles) counts from the entry into data mode, but the four codes reach the pins
       one a cycle through three stages, up to the sixth cycle after the entry, and the DAC needs
       50 ns. The first counted words therefore hold bits decided 17 to 25 ns after the last code
       moved by about one cursor (an Icarus run of rx_logic with the overrides). The model
       applies a code at once, so no bench can see it.
     - A settle count of its own, at least seven clk125 cycles, starts after the last data code
       is written and holds off the count. The model gives each code change the DAC's settling.
     - Built: logic-bench case data_entry_settle (120 mV cursor, about 30 mV half height, each
       DAC a single pole of 7.6 ns) enters data mode and must count 0 errors at the entry and over
       100,000 UI; it also counted 0 on the logic before the fix (note logic-data-settle). The
       model's settling is checked by the test "link: a DAC's output settles toward its new code
       by a single pole of dac_tau_ns" (model/tests/test_model_link.cpp).
   * - L16
     - minor
     - The reset synchroniser's first stage feeds three flops on the same ck250 edge
       (release_chain[1], running and gate_open). A release that leaves release_chain[0] late to
       resolve can start clk125 on the other phase of ph, against the SDC's multicycles on word
       and on the reset's removal.
     - A third synchroniser stage, with running taken from the second stage and gate_open
       toggling from running.
     - Built: tb_rx_logic_reset (``make logic-reset`` and bench logic) releases the reset at 16
       offsets 0.25 ns apart across a ck250 period and checks at each the first clk125 edge,
       every register's reset value and that clk125 rises on every ck250 edge where ph rises and
       on no other; tb_rx_gearbox checks the first clk125 edge at its eight release points.
   * - L17
     - minor
     - Row lane_op_direct cannot fail, because the transient starts from the operating-point
       pass's own solution and needs no aid. The pass from the block benches' guesses still needs
       source stepping at ff (3 aids, printed only), and only padp and vcm are checked before the
       transient.
     - The operating-point pass is bounded before the transient starts: its aids must all
       complete (the log check), and its pads, vcm, CTLE output and DAC outputs must lie within
       stated windows of the block benches' operating points.
     - Built: rows lane_op_aids (aids with no completed aid after them, 0), lane_op_pads,
       lane_op_vcm, lane_op_ctle and lane_op_dac (within +-2 mV of the block benches' operating
       points) of bench lane at tt, ss and ff, in place of lane_op_direct; the lane stops before
       its transient when one fails; tools/tests/test_lane_op.cpp.
   * - L18
     - minor
     - The model's hmargin eye takes its samples with the kickback at the pins applied, but its
       decisions take the undisturbed input, so the eye is scaled by kick_gain against the
       decisions that make it (0.4 to 0.5 % larger at tt and ss, 1.2 % smaller at ff).
     - The kickback is applied to the model's decisions and to its eye alike.
     - Built: the model test "model eye: the decisions and the eye both take the input at the
       pins" (model/tests/test_model_eye.cpp, in ``make check``), with kick_gain -0.05 and a
       3 mV kick_offset, checks bit by bit that each decision takes the input at the pins.
   * - L19
     - moderate
     - CI took 1980 s on a clean clone of df87dad (1845 s on 9b30067). signoff starts its runs in
       the order of the locked rows, and the flow's rows stood last, so the flow started 750 s
       into the sign-off run, behind the 30 offset samples.
     - The locked limits list the flow's rows beside the lane's (copied from the lock, order
       only, no limit changed), so that the two longest runs start together. With that order
       alone a clean-clone run took 1894 s with the flow starting 2 s in, because the run is at
       the machine's capacity (222 CPU minutes on 8 cores). CPU time is therefore cut where no
       figure moves (the offset samples about 55 CPU minutes, the flow 57, the lanes 60, the
       faults stage 157 s after the rest), and .ci/run prints the flow's start.
     - Built: .ci/run on a clean clone (the release run of 9d44c37: 1738 s, 198.6 CPU minutes,
       the flow starting 2 s into the sign-off run) against its 30-minute aim; it prints each
       stage's time, each bench's span in the sign-off run and the flow's start and end.

The review found the rest of that run held, as listed below.

- Every row of both configurations is met but the energy stretch row at ff (8.13 pJ/bit).
- The lane's eye refitted from its waveforms equals the printed figures (453.7 / 546.0 / 374.6
  mVppd at tt / ss / ff, cursor 263.5 / 333.2 / 211.7 mV, h1 -7.6 / 21.7 / -10.3 mV, h2 -17.0 /
  -18.7 / -9.8 mV), and the lanes simulate the extracted quad.
- The checker re-locks after a slip (34 errors, one slip counted, then none), locks on inverted
  PRBS7 with its flag and 0 errors, keeps its lock through a 3-word burst and through one error in
  20 bits (5000 of 5000 counted), and never locks on PRBS15, all ones, all zeros or 1010.
- The generated clock's edges {1 2 5} match the gate, the gate's enable cannot glitch, the
  sequencer's expiry flop equals remaining == 0 on every load and decrement, and the pad load is
  counted once in the model.

Noted, not a fault: the best sampling instant lies about 20 ps before the model's at every corner
(477 against 454 mV at tt), and h2 (-6.5 % of the cursor at tt) is the largest term left.

Review of the release
---------------------

Findings on the release.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - L20
     - serious
     - At ss a 20 mV bit after a late 20 mV bit settled at 516 ps: dprev, short of its rail,
       barely moved the 1 um AOI22.
     - dprev devices 1.5 / 2.5 um.
     - Row decision_time_chained.
   * - L21
     - minor
     - A far end that stops toggling after calibration can report cause 4, not 3: the first
       transition window still holds a calibration word.
     - Documents corrected; logic unchanged.
     - None (documents only).

Crossed corners
---------------

Each block's shortest bench was run once outside CI at eight crossings of the supply, temperature
and passive corners (``make crossed``; doc/notes/crossed-corners.md has every figure).

.. list-table::
   :header-rows: 1
   :widths: 12 40 30 30

   * - crossing
     - failing case
     - fix
     - test or run that covers it
   * - ss, 1.71 V, -40 C, res and cap low
     - The DAC step is 1.978 mV against row dac_lsb_low's 2.0 mV: the fold mirror's PMOS diode
       leaves the unit sink 54 mV above saturation and the poly follows the transistor corner.
     - Proposed (not applied): lvt PMOS in the fold mirror and wider, longer output legs; listed.
     - ``make crossed`` (bench dac at the crossing); pending crossing:dac:lsb_low.
   * - ff, 1.71 V, 125 C, res and cap high
     - The CTLE's cal residue is 1.11 mVppd against row ctle_cal's 1 mVppd: the neutralisers'
       best width moves with the corner.
     - Proposed (not applied): neutralisers at 30.0 um; listed.
     - ``make crossed`` (bench ctle at the crossing); pending crossing:ctle:cal.
