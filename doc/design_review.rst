Design review of the plan
=========================

The plan (the architecture: blocks, ports and budgets) was reviewed before any design work by
reviewers who had only the requirements and the plan; each finding below was checked against the
plan's own numbers before it was accepted, and the plan was fixed. A second review of the plan
added two cases (S1, S2). No requirement was eased. "Built" means the test or run exists in this
tree and runs in CI; "with its part" means the test comes with the part that it guards, which is
not built yet, and the case stands on the pending list (signoff/pending) until then.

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
       dac_lsb_high, dac_range_pos, dac_range_neg, dac_monotonic). With its part: the model's trained codes at the
       highest-gain CTLE code and the logic case ending in 'level at range end' (release 2).
   * - R2
     - serious
     - A calibration short across the CTLE outputs needs a 26-39 ohm switch whose capacitance drops
       the pole to 1-1.5 GHz, and still leaves +-6-13 mVd of live signal: the trim vote is a coin toss.
     - In cal the CTLE steers both tail currents into a dummy pair whose drains split equally
       between the loads: >= 50 dB rejection with no big switch on the outputs.
     - Built: bench ``ctle`` in cal with 800 mVppd PRBS7 at the input prints cal_out_mvpp (row
       ctle_cal, <= 1 mVppd), and its ac runs have the cal devices in place. With its part: the
       model runs offset calibration with the far end sending (release 2).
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
     - With its part: the model's known-answer test (Rj = 0 gives the ISI-only width) and the rows
       agree_height and agree_width (release 2).
   * - R6
     - serious
     - At a 120 mVppd target each 40 mVd half-eye cannot hold offset, overdrive and noise; the
       horizontal closures at 1e-12 leave hmargin about 0.26 UI at ss.
     - Targets at ss, noise- and jitter-free: >= 160 mVppd and an ISI-only width >= 0.6 UI; clock
       duty plus 0/180 skew <= 10 ps; the closures are listed in the budget.
     - Built: the lane prints eye_height_mv at the selected slicer. With its part: the model prints
       the ISI-only width and each closure term beside hmargin at every corner (release 2).
   * - R7
     - serious
     - The PRBS7 checker's feedback predicts 0 from 0, so an idle input or a stuck slicer 'locks';
       training never moves and times out with the wrong cause.
     - Lock needs a seed that is not all zeros and at least 8 transitions in the window; an idle or
       stuck input times out with the cause 'no transitions'.
     - With its part: logic-bench cases with the input idle and with rxd stuck at 0 (release 2).
   * - R8
     - serious
     - Thresholds trained at -40 C and run at 125 C move by about 20 mV: the CTLE's gm falls 25% and
       a plain IREF x R LSB rises 9%.
     - The DAC's full scale follows the CTLE's load; the rest is budgeted in the model and the
       datasheet states the temperature step after which the driver retrains.
     - Built in part: the DAC replicates the CTLE's load (bench ``dac`` at tt, ss, ff). With its part:
       the model trained at one temperature end and run at the other (release 2).
   * - R9
     - minor
     - The CTLE's own offset (about 3 mV sigma) lies outside the offset trim.
     - Each speculative slicer tracks the two levels of its own patterns and sets its threshold at
       their midpoint.
     - With its part: the model with 10 mV of CTLE offset, trained thresholds centred within 2 mV
       (release 2).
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
       vcm_settle_ms (row cm_settle: within the driver's 8 ms wait). With its part: the driver's wait (release 4).
