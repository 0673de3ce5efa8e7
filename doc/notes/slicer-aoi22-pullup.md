# Slicer: AOI22 pull-up network wired as (ap|am)(sel|selb)

**What failed.** In a scratch run of the slicer bench at tt (build/slicer, first cut after the SR
latch fix), the select latch's AOI22 output fell to only 0.37 V, taking 240 ps, whenever the "-"
slicer was selected and rose; d0 then settled 420 ps after the clock edge.

**Cause.** The PMOS network was (ap parallel am) in series with (sel parallel selb). Since sel
or selb is always low, the pull-up reduced to "ap or am low", which is on while the NMOS branch
(am and selb) pulls down: a ratioed fight, not a gate.

**Fix.** The pull-up is the dual of the pull-down: (ap parallel sel) in series with (am parallel
selb). The AOI22 was later replaced altogether by the mux-latch of rx_sa_select (clocked
inverters onto d, slicer-decision-chain), which has no such network.
