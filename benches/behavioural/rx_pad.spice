* Stand-in for rx_pad (benches/behavioural, never in the landed lane): 200 fF at the pad, 1 ohm strap.
.subckt rx_pad pad core vdd vss
Cpad pad vss 200f
Rs pad core 1
.ends rx_pad
