# Channel: the connector's echo is 0.05% of the launch, not the plan's 5%

What failed: the first reflection figure of `chgen check` (the pad pulse with the connector minus
the pad pulse without it, extreme between 1.5 and 2.5 UI after the cursor) read 0.002 at the window
edge: the difference was the connector's own delay and loss moving the whole pulse, not an echo.

Fix: the echo is now computed directly, V_pad(f) x G_pad(f) x G_conn(f) x exp(-2 gamma 0.08 m),
with both reflections taken on the line's own impedance (so the line's loss adds no echo of its
own), and inverse-transformed like the pulse.

Finding (`make channel`, 2026-12-19, RLGC(f) model): the echo peaks at 0.0005 of the 800 mVppd
launch at 1.98 UI after the cursor (0.4 mV), against a cursor of 0.384 and h2 = 0.076 of the launch.
The plan's budget (the architecture, Budgets: "reflection about 5% near 2 UI") is a hundred times
larger: by the connector the edge has slowed to a few hundred picoseconds, and a 0.4 pF shunt on
50 ohm reflects about Z0 C / (2 t_rise), a few per cent, of it; the pad's 200 fF reflects about
as much again, and the echo is the product. The plan's h1 (about 25%) also differs from the
channel's 15% at the pad. Open for the plan's owner: the budgets should take these figures; the
channel follows the specification (0.4 pF, 8 cm, 200 fF), not the budget's estimate.
