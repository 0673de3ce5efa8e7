# Offset bench: CPU time a sample with the real CTLE and DACs

**What failed.** With rx_ctle in cal, rx_term and the bank's four rx_thdac in place of ideal
sources, one mismatch sample (14 SAR steps and the ramp) cost about 4.5 CPU minutes at tt
(two samples side by side on the shared machine, `signoff sim` of the bench at tt from a scratch
configuration, build/offset/probe.toml, with the same deck: user time 8 min 57 s for the pair), against about 2.5 minutes that CI can give this row's 30 runs. A first
ss sample was still running after 7.8 minutes and was stopped.

**Cause.** The circuit has 3200 equations; the four DACs' 312 FETs are static but evaluated at
every iteration. One 2.45 ns step takes 457 time points (5.4 ps on average,
set by the clock edges and the regeneration, not by the 20 ps ceiling) and 4.6 Newton
iterations a point at reltol 1e-4, about 10 s of one core; device load is 75% of it. At ss
(125 C) the CTLE's internal body-resistor nodes stall Newton on picoamp residues, as in the
ctle bench (note frontend-ss-abstol).

**Fix.** Each step runs only as long as its two decisions a phase need (the first edge at
0.25 ns, since the operating point is already the slicers' reset state; the last decision read
0.69 ns after its edge), a third decision only on a tie, and the operating point after `reset`
holds each DAC settled at its code, so no step waits for the DAC. The residual is read on the
four SR latches during one 12.75 ns ramp instead of a search for each slicer. The deck sets
reltol 1e-3 and abstol 10 pA. On the same two tt samples reltol 1e-3 gave the same eight codes
and residuals within 0.1 mV (6.65 / 6.97 / -4.21 / -5.12 mV against 6.57 / 6.88 / -4.24 /
-5.12 mV), for 2.7 CPU minutes a sample instead of 4.5. The ten ss samples then took 16 min 13 s
of user time in all (97 s a sample, two at a time on the loaded machine), the twenty tt and ff
samples 37 min 42 s (113 s a sample), and the ten ff samples of the final deck 16 min 12 s
(97 s a sample).

**Left.** The operating point is the DAC's DC output at the code, while with the clocks running
the slicers' kick pumps the threshold lines about 2% of the code (plus about 0.2 mV) higher over
some 4 ns. The first decisions of a step therefore see a threshold up to about 1 mV off its
running value. The ramp's clocks start at 0.25 ns and its window's first edge comes at 2.25 ns,
so a trip late in the window is read with the pumped threshold and one early in it with the pump
still settling; the residual includes whatever the search got wrong from this.
