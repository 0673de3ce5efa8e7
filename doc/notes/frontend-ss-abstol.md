# ctle bench: the cal transient crawls at ss

**What failed.** `signoff sim signoff/luavel.toml ctle --corner ss` took about 4 minutes where the
same deck at tt took 9 s. A scratch copy of the cal transient alone at ss
(build/frontend/tr_ss) reported 84,331 time points for 20 ns, 20,070 of them rejected, 2.2 million
Newton iterations (`rusage all`); at tt the same 3 ns took 624 points, at ff 621.

**Cause.** Not a circuit fault: the operating point and the waveforms agree at both step counts.
The slow steps appear only with the ss devices together with the high resistor/capacitor corner
at 125 C, and vanish when any one of several unrelated off devices is removed (the neutralisers,
the pull-ups, the dummy pair), or with KLU, or with abstol raised from 1 pA to 3 pA: Newton
stalls on picoamp residues, most likely the 125 C leakage through the BSIM4 body-resistor nodes
that every kit device carries.

**Fix.** The ctle deck sets `.option abstol=1e-11` (10 pA), far below any current it measures
(1 mV on 330 ohm is 3 uA). The whole ss run then takes 4.7 s, and cal_out_mvpp moved from
0.7816 to 0.7886 mVpp (the step was also relaxed from 2 ps to 5 ps in the same change). Any deck that
carries rx_ctle at ss for long transients (the lane) may meet the same stall; the same option
cures it there.
