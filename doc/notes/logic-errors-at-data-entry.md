# Logic: the checker counted errors on entering data mode

What failed: `make logic-speed` (the logic bench's typical link, 1e6 UI in data mode after the
bring-up) read 19 checker errors, all of them counted in the first words of data mode. The logic
bench and the model bench had not seen them, because both cleared the counters before their data
runs.

Cause: the checker started counting on the clk125 edge where the sequence entered data mode. The
data codes then still had to reach the DACs, settle (about 50 ns) and pass the demux, gearbox and
word register, so the first words were decided against the last training codes.

Fix: counting starts a hold-off after data mode is entered, the same LMS[15:12] hold-off that the
training waits after each level update (10 clk125 cycles at reset). `make logic-speed` now reads 0
errors at entry and 0 in 1e6 UI, and the logic bench checks the count at entry in every case that
reaches data mode.
