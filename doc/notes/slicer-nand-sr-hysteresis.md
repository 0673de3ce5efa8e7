# Slicer: NAND SR latch on the StrongARM outputs gave 20 mV of hysteresis

**What failed.** The first cut of rx_slicer_quad hung a NAND SR latch directly on the StrongARM
outputs xn/xp. In the slicer bench's forced ramps (`signoff sim signoff/luavel.toml slicer
--corner tt`, first run) the "+" slicer with a +100 mV threshold flipped at +119..+120 mV and with
-100 mV at -81..-80 mV: threshold gain 1.0 but a trip shifted by +20 mV, and the loop-closed
case at -80 mV (20 mV over the -100 mV threshold) settled in 533 ps.

**Cause.** The NAND input devices present a load that depends on the stored state: with q = 0 the
NMOS whose gate is xn has drain and source both at 0 V and its channel inverted (full gate
capacitance), while on the xp side the series node floats and that NMOS is nearly off. xn was
loaded more than xp whenever the previous decision was 0, so a slicer needed extra input to
leave the state it held: hysteresis. Both ramps came from below (previous decision 0), so both
trips moved the same way.

**Fix.** rx_sa_srlatch now buffers each comparator output with an equal inverter and drives q
and qb directly (a PMOS on the comparator output up, an NMOS on the other side's inverter down)
with a weak keeper. The comparator outputs see only an inverter and a PMOS that is off while
they sit near vdd, the same on both sides whatever the state. The next run of the same bench at
tt gave a trip offset of 5.5 mV instead of 20 (both ramps still from below); most of the rest
was the incomplete reset found later at ss (slicer-reset-memory), and with that fixed the offset
is 1.5..2.5 mV at tt, from the kickback of the other slicer of the same phase (slicer-kickback).
