************************************************************************************
* rx_pad.spice           stand-in for rx_pad, 200 fF and 1 ohm
************************************************************************************
.subckt rx_pad pad core vdd vss
Cpad pad vss 200f
Rs pad core 1
.ends rx_pad
