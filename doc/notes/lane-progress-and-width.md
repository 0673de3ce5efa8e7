# Lane: no progress from ngspice, and the width traces at the run's end

What failed: the first lane run on the logic's codes (`signoff sim signoff/luavel.toml lane
--corner tt`, 04:04 to 04:22 UTC) printed "ngspice is setting up" for its whole 17 minutes, and
then stopped after the word compare (0 errors in 277 bits) with "traces_at: an instant's span
leaves the waveform".

Cause: ngspice writes its "Reference value" progress line for small decks here, but never wrote it
for the lane's deck, so the program had nothing to read. The eye-width traces span 1 UI either side
of each sampling instant, and the last compared instants lie less than 1 UI before the run's end.

Fix: the lane's deck stops at a breakpoint every 10 ns, prints the simulated time as progress_s
and resumes; the program reads that line (a breakpoint adds a time point at each stop and nothing
else). The eye's height and width are taken over the compared instants whose whole trace lies in
the run, which leaves the last one or two bits out of the eye; the word compare keeps every bit.
