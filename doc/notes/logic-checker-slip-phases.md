# Logic: the slip case of the checker bench missed the worst slip position

What failed: the first slip case of `tb_rx_prbs7_chk` (`make logic-units`) ran 127 slips of each
direction and reported a worst of 7 words from the slipped word to the first word compared with
the new reference. The rule allows more. A search over PRBS7 in a short script shows that a word
after a slip can hold as few as 3 wrong bits, so 4 bad words running can take until the 8th word,
and the lock is dropped and taken again 2 words later.

Cause: each slip was placed a fixed number of words after the last re-lock, so its position in
PRBS7 depended on how long the slip before it took. The 127 slips fell on a subset of the 127
positions and missed the slowest ones.

Fix: the bench now steps its own copy of the transmitter's PRBS7 ahead and places each slip at a
state not yet used for that direction, and it fails unless all 127 states are used. The worst is
then 10 words for both a dropped and a repeated bit, which is the bound that the bench holds. The
mean slip adds 37.5 errors to ERRORS and the worst 65.

Seen later: the planted fault checker_lock_without_transitions (tests/faults/) was written against
the old checker and no longer applied, which a clean-clone CI run found before signoff reached it.
It was written again on the new lock rule (two clean words, no seed or transition test) and the
logic bench's case stuck0 catches it.
