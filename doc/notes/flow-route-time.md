# Flow: the detailed router took 20 minutes of a 30-minute CI

What failed: with the logic closed at both corners, one run of the bench flow (`signoff sim
signoff/luavel.toml flow`, five cores) took 1768 s, of which the detailed router took 1194 s and
82 CPU minutes. Its first pass left 4,557 violations, 2,493 of them met1 shorts, and it needed
eight passes and two antenna repairs (each repair routes again, pin access included) to reach 0.
That does not fit beside the lanes in CI's 30 minutes.

Cause: the platform's fastroute.tcl gives global routing 80% of every layer's tracks, met1
included, although met1 also carries the cells' pins. Global routing put 103 mm of wire on met1,
as much as on met2, and the detailed router then had to move it.

Fix: flow/fastroute.tcl gives global routing half of met1's tracks and keeps 80% of the others. On
the same logic (three cores) the first pass left 3,394 violations (1,496 met1 shorts), the second
1,627 against 2,450, and the router's main run took 31 CPU minutes against 44, with the same
result: 0 violations, setup +0.085 ns at slow and hold +0.135 ns at fast against +0.086 and +0.158.
A run with the core 35% full and a placement density of 0.50 was stopped before routing, for CI's
time.
