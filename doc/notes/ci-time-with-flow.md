# CI: the flow bench takes CI over its 30 minutes

What failed: with the bench flow in luavel.toml, CI on a clean clone ran past its 30-minute aim.

Cause: two, one of work and one of order.
- Work. The last CI run without the flow (commit 7aaa423) took 1406 s and 157 CPU minutes on the
  machine's 8 cores, so it left about 30 CPU minutes idle, most of them while the lane at ff ran
  alone. One run of the flow costs 85 to 104 CPU minutes: the detailed router's main run 31 to 44,
  three pin-access passes (global routing, detailed routing, and the reroute after the antenna
  repair) about 10 each, global routing and its repair about 13. Packed perfectly, the whole run
  needs about 245 CPU minutes, 31 minutes of 8 cores, before the build and the tests.
- Order. signoff starts the runs in the order of the specification's rows, at most as many at once
  as it has cores, and the flow's rows come last in the locked limits. In the clean-clone CI run of
  13071a7 (stopped, because the checker's planted fault no longer applied to the new checker) the
  flow had not started 9 minutes into the sign-off run, behind the offset bench's 20 mismatch
  samples and the model benches.

Attempts, each recorded with its run:
1. The flow on five cores beside the three lanes (flow/config.mk). A bench run of the flow alone
   (`signoff sim signoff/luavel.toml flow`, commit 101b50a) took 1768 s and 104 CPU minutes.
2. Half of met1's tracks kept from global routing (note flow-route-time): the router's main run
   fell from 44 to 31 CPU minutes with the same figures; the flow alone on three cores took 1901 s
   beside another flow run.
3. Every bench of luavel.toml started at once (`signoff run -j 40`, clean-clone CI of d408208): at
   20 minutes the flow had only placed and the lane at ff had simulated 30 % of its transient, so
   the run was stopped. CI went back to signoff's own scheduling.

The run that stands is the clean-clone CI run of dd7afe8, with signoff's own scheduling: 2916 s and
275 CPU minutes, SIGNOFF PASS on both configurations. The flow started 17 minutes into the sign-off
run and took 1730 s (83 CPU minutes). What remains is the flow's work, of which one pin-access pass
and the antenna reroute are about a quarter, and the order of the rows, which is the
specification's.
