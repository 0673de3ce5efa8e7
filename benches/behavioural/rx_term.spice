************************************************************************************
* rx_term.spice          stand-in for rx_term, 2 x 50 ohm to 13/21 vdd
************************************************************************************
.subckt rx_term inp inn vcm vdd vss
Rp inp vcm 50
Rn inn vcm 50
Rt vdd vcm 6.95k
Rb vcm vss 11.3k
Cv vcm vss 4.3p
.ends rx_term
