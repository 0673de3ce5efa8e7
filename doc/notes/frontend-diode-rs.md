# rx_pad: the plain kit diodes put 17 uA of false current into the pads

**What failed.** The first rl run at tt (`signoff sim signoff/luavel.toml rl --corner tt`) printed
vcm_pad_v = 1.2585 V where the termination's divider sets 13/21 x 1.8 = 1.1143 V. The operating
point showed 16.7 uA flowing out of each pad through the strap into rx_term, although every
element on the pad node is a capacitor or a reverse-biased diode (each diode reported about 1 pA).
With the CTLE removed, or with the diodes removed, vcm was right (scratch decks under
build/frontend/dbg).

**Cause.** The plain `sky130_fd_pr__diode_pw2nd_05v5` and `sky130_fd_pr__diode_pd2nw_05v5` of the
kit's continuous models set the diode's series resistance to rs_int = 6e-10 to 9.8e-10 ohm. That
makes an internal node joined to the pad by about 1e9 S; a solver residue of 1e-14 V across it
reads as tens of microamps, and in the bigger matrix with the CTLE it settled at 16.7 uA. Replacing
the strap's metal-resistor model by a plain 0.9 ohm moved the false current to -3.7 uA: it is
numerical, not a device current.

**Fix.** rx_pad uses the kit's ESD forms, `sky130_fd_pr__diode_pw2nd_05v5_esd` and
`sky130_fd_pr__diode_pd2nw_05v5_esd`, which put a 1.11 ohm resistor outside a diode with rs_int = 0
(no internal node), with the drawn area divided by their 1.54 factor so that the pad keeps 201 fF
at 0.9 V. The rl run after the fix printed vcm_pad_v = 1.1143 V at tt.
