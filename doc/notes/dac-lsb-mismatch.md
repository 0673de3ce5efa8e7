# rx_thdac: the bias fold's mismatch spread the LSB by 3.3% sigma

**What failed.** Six mismatch samples of the dac bench at tt (scratch: the tt deck with the
kit's mismatch on, seeds 1..6, build/dac/mc_v1/) gave an LSB of 2.36..2.55 mV (sigma about
3.3%), with the resistor's corners already taking the LSB to +-17.5% at ss and ff: a 3-sigma part
at ss would read about 3.2 mV against the 3.0 mV end of 2.5 mV +-20%.

**Cause.** The fold that sets Iu = IREF / 1024 used small devices at high gm/I: the reference
diode's one-unit tap (1.25 um x 2 um) and the PMOS pair (4 um x 2 um) each added 1.5..2% sigma
to every unit's current; the cells' own mismatch only moves single steps (DNL), not the scale.

**Fix.** Xmr/Xmd units 1.5 um x 6 um and the PMOS pair 8 um x 8 um, both near VGS - Vt = 0.3 V,
with the fold at IREF/32 instead of IREF/16 (which also saved 9 uA). Same six seeds on the
block as it stands (Ro trimmed for 2.46 mV at tt; build/dac/mc_v3/, each the tt deck of
`signoff sim signoff/luavel.toml dac --corner tt` with MC_MM_SWITCH = 1 and seed 1..6):
LSB 2.43..2.51 mV (mean 2.47, sigma 1.5%), dnl_max_lsb 0.36..0.64 (always at a thermometer
step), inl_max_lsb 0.44..0.86, monotonic in all six, zero_mv -0.4..+2.5 (trimmed with the
slicer's offset), settle_ns 29.1..29.5. The resistor's own mismatch and the unit diode against
the cells make the rest of the LSB's sigma. At ss a 3-sigma part reads about 3.07 mV: still
just over the 3.0 mV end; the corner spread itself (+-17.5%) is the CTLE load's, which the
design review (R1) asks the DAC to follow.
