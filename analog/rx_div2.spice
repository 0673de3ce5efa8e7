* rx_div2: static CMOS divide-by-two with asynchronous active-low reset (q = 0 in reset).
* Ports: ck ckb q qb rstb vdd vss. Used twice: ck0/ck0b -> ck500 (q, qb) -> ck250 (q, qb).
* A rising-edge rx_dig_dff whose qb feeds its d; q toggles on every rising ck. q and qb leave
* through their own inverters and a cross-coupled pair pulls them into complement, since the
* second divider and the ld generator use them as a two-phase clock (ck, ckb).
* Loads: the next divider's clock pins (about 8 fF a phase), the ld generator's NAND (2 fF), and
* for ck250 the logic's clock input (stated by the lane, estimated 20 fF) and wire.
.include rx_dig_inv.spice
.include rx_dig_dff.spice
.subckt rx_div2 ck ckb q qb rstb vdd vss
Xff fb ck ckb qi fb rstb vdd vss rx_dig_dff     ; d = qb: toggles on every rising ck
Xbq fb q vdd vss rx_dig_inv wn=1 wp=2           ; q driver: 2.4x unit for ~30 fF of clock pins and wire
Xbqb qi qb vdd vss rx_dig_inv wn=1 wp=2         ; qb driver, the same so both phases match
Xcc1 q qb vdd vss rx_dig_inv wn=0.42 wp=0.84    ; cross-coupled pair: a quarter of the drivers,
Xcc2 qb q vdd vss rx_dig_inv wn=0.42 wp=0.84    ; pulls q and qb edges together without slowing them
Cwq q vss 6f                                    ; 30 um to the next divider and the ld generator
Cwqb qb vss 6f                                  ; 30 um, the same route
.ends rx_div2
