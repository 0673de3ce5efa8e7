************************************************************************************
* rx_div2.spice          static divide-by-two with active-low reset
************************************************************************************
.include rx_dig_inv.spice
.include rx_dig_dff.spice
.subckt rx_div2 ck ckb q qb rstb vdd vss

* --- toggle flop
Xff fb ck ckb qi fb rstb vdd vss rx_dig_dff     ; d = qb: toggles on every rising ck

* --- output drivers
* The cross-coupled pair holds q and qb in complement because the second divider and the ld
* generator take them as a two-phase clock.
Xbq fb q vdd vss rx_dig_inv wn=1 wp=2           ; q driver: 2.4x unit for ~30 fF of clock pins and wire
Xbqb qi qb vdd vss rx_dig_inv wn=1 wp=2         ; qb driver, the same so both phases match
Xcc1 q qb vdd vss rx_dig_inv wn=0.42 wp=0.84    ; cross-coupled pair: a quarter of the drivers,
Xcc2 qb q vdd vss rx_dig_inv wn=0.42 wp=0.84    ; pulls q and qb edges together without slowing them

* --- estimated wires
Cwq q vss 6f                                    ; 30 um to the next divider and the ld generator
Cwqb qb vss 6f                                  ; 30 um, the same route
.ends rx_div2
