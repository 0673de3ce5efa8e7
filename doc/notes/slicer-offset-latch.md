# Slicer: offset sigma above 8 mV from the latch NMOS

**What failed.** `signoff sim signoff/luavel.toml offset --corner tt` (10 mismatch samples, four
slicers each) gave a raw offset sigma of 8.2 mV pooled over the 40 slicers, against the 8 mV
that the architecture budgets before trim (the residual after trim was 2.7 mV at most, well
inside its 15 mV row).

**Cause.** Sensitivities measured with the offset bench at nominal tt and a 10 mV source in
series with one device's gate in every slicer (scratch copies under build/slicer): an input
device moves the trip by 9.4 mV, a latch NMOS (M3) by 4.4 mV, a latch PMOS (M5) and a reset
switch by less than 0.3 mV. With the kit's mismatch (Avt 3.36 mV um for nfet_01v8 and its
small-device factors) the four 8/0.3 um input devices give about 5 mV and the two 4/0.15 um
latch NMOS 4.3 mV.

**Fix.** Latch NMOS 8/0.15 um (4.5 mV a device, 2.8 mV input-referred): the same 10 samples give
6.9 mV pooled over 40 slicers at tt, for 10 ps more decision time at ss (351 ps). A longer or
wider PMOS latch would have cost speed for nothing.
