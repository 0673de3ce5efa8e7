# rx_pad: capacitance outside 200 fF +-10% at ss and ff

**What failed.** The pad bench measures 201.0 fF at tt, 222.7 fF at ss and 178.7 fF at ff (1 GHz,
pad at 0.9 V), so pad_cap_high misses at ss and pad_cap_low at ff. At 0.62 vdd the figures are
0.3 to 0.5 fF lower.
Run: `signoff sim signoff/luavel.toml pad --corner tt|ss|ff` (pad_cap_ff = 201.02 / 222.71 /
178.75).

**Cause.** The two ESD diodes are 141 of the 201 fF at tt, and their junction capacitance follows
the kit's corners and the temperature: about 163 fF at ss (125 C) and 119 fF at ff (-40 C),
+-15%. The bond pad and strap (60 fF) are fixed estimates and do not move. With this split no
sizing of the diodes alone meets +-10% at both ends: it needs a fixed part of at least 72 fF and
diodes of at most 128 fF at tt (for example 80 and 120 fF), which means smaller ESD diodes.

**Fix.** Open; rx_pad is unchanged and the rows stay at 200 fF +-10%, listed as pending. Two ways
remain: smaller diodes with more fixed capacitance, if the ESD target allows it, or a spread of
the pad capacitance over corners that the specification states and the link model carries.
