# README commands: gnuplot crashed with an empty HOME

What failed: `make setup lane-tt` on a clean clone with `HOME=` (empty) ran the whole lane at tt
(0 errors in 277 bits, every lane row met) and then stopped on the eye plot: gnuplot ended with a
segmentation fault, and the target exited with an error.

Cause: gnuplot 5 crashes when HOME is set to an empty string (`HOME= gnuplot -e "print 1"` gives
exit 139 here); with HOME unset, or set to a folder that does not exist, it runs.

Fix: the Makefile gives the tools a private HOME (build/home) when HOME is empty, as .ci/run
already did for CI. Both README commands were then run again on a clean clone with an empty HOME.
