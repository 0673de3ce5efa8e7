# Quad layout: failures met while drawing

Each failure below was met while writing layout/draw.tcl, layout/rx_sa_srlatch.tcl and
layout/rx_slicer_quad.tcl, and running `make layout` and `signoff run signoff/rx_slicer_quad.toml`.

## Drawing helpers

- **Gate contact placement.** With one gate contact (topc 1, botc 0) the generator puts it on the
  top of a single finger but alternates it between top and bottom over several fingers. Every device
  is therefore drawn as nf 1 fingers, and its pins are computed from the generator's geometry.
- **Integer division.** `-$w / 2` in Tcl with w = 3 gives -2, not -1.5, so every device of integer
  width landed 0.5 um low (DRC errors between columns and gate pads). draw::fet converts W and L to
  doubles first.
- **Stale cells.** A second Magic run in the same folder read the previous run's rx_sa_srlatch.mag
  on `load`, and the new devices were drawn over the old ones, unturned. `make layout` now runs in a
  fresh build/layout folder.
- **The port command.** Inside the draw namespace `port` resolved to draw::port itself, and
  `::port` failed with an empty message. draw::port calls magic::port.
- **Gate pad to columns.** The first guess of the gate contact's height put gate vias 0.12 um from
  the diffusion columns (met1.2). The contact's centre is 0.275 um (NMOS) or 0.32 um (PMOS) beyond
  the diffusion, and a via on it must sit 0.3 um or more beyond.
- **Notches.** An m3 line 0.3 um wide between two 0.37 um via2 pads left 0.035 um notches that
  Magic reports as met3.2. m3 lines are drawn 0.37 um wide.
- **Minimum area.** A lone via2 pad (0.137 um2) is under m3's 0.24 um2; port pads use draw::pad3.

## Assembly

- **Tap li between abutting cells.** draw::tap stopped its li 0.04 um short of each end, so two
  abutting cells left a 0.08 um li gap (li.3, 96 places). The li now runs the full length.
- **Taps overlapping between cells.** With the SR latches turned onto the StrongARMs' vdd rail, the
  two cells' ntap strips overlapped in part, which Magic forbids between subcells. The rows now sit
  0.8 um apart with their m1 rails joined in the quad.
- **Nwell notch.** The narrower SR latches, centred over the StrongARMs, left 1.1 um gaps between
  their wells above the StrongARMs' wells (nwell.2a). One nwell strip now runs along the shared
  vdd rail.
- **Loop run on the clock.** The phase-180 loop run into the gap, offset 0.8 um below its d pad,
  landed on the m4 line of ck180 after the select latch's pads moved (LVS: ck180 and d180 shorted).
  It is offset 0.8 um above instead.

## Slicers of one phase holding opposite decisions

With the three-row floorplan the block benches' staircase at code 0 (tt, +-6 mV in 0.5 mV steps)
found no trip: slicer 0 held 0 and slicer 1 held 1 through the whole sweep, so the model and lane
benches stopped. The schematic of the same quad, run in the same deck, trips every slicer at about
+3.75 mV going up and -3.75 mV going down: without the kickback dummies the quad's hysteresis grew
from about +-2.25 mV to that. Three changes were tried on the drawn quad, each rerun in the same deck
on a new extraction:

- The xn/xp jogs ran xp of the outer slicer 0.8 um from xn of the inner one for 5 um (0.61 fF).
  Moving the jogs up under the SR latches' pads and setting the two slicers of a phase 1.2 um apart
  took that to 0.21 fF. Removing every capacitor between nets of different slicers from the
  netlist left the trips unchanged, so that coupling was not the cause.
- The clock line of a phase stopped over the inner slicer's p side, and its feed crossed only the
  outer slicer's q side. Every metal4 line along the row now crosses each StrongARM whole. The trips
  barely moved.
- The phase's clock line in the centre gap ran 1.2 um from the inner slicer's xp side (0.36 fF to
  xp against 0.29 fF to xn). The clock lines now run in the middle of the gap and the loop lines
  outside them. The trips barely moved.

The outer slicers still trip at about +6 mV going up and -0.5 mV going down, and the inner ones
at about -1.5 mV going up and below -6 mV going down (tt). The cause is not found. With the tail
at 32 um the block benches' staircase over +-12 mV in 1 mV steps found every trip at tt (inner
slicers down at -8 to -9 mV) and at ss, but at ff the inner slicers held 1 down to -12 mV and the
outer ones went up only at +11 mV. The staircase now spans +-24 mV in 2 mV steps so that the model
gets each slicer's trips, and what the model takes as each slicer's offset is the midpoint of its
two trips. Both causes were found later (note slicer-srlatch-memory): the band was the SR latch's
standard-Vt pull-ups on xn and xp, and the inner slicers' lower trips come from 0.1 to 0.25 fF of
difference between the rail capacitance of xn and xp, which the trim takes out.

## The planted fault stopped applying

The first clean-clone CI run with the whole-width clock line ended SIGNOFF FAIL on the quad's
configuration: the patch of quad_inner_clock_via_missing no longer applied, because the lines
around the removed via had changed. The patch was made again against the present script, and
`signoff run signoff/rx_slicer_quad.toml --only lvs,faults` shows it caught by LVS.
