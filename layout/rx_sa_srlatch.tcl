####################################################################################################
# rx_sa_srlatch.tcl       SR latch behind one StrongARM
####################################################################################################
proc rx_sa_srlatch {} {
    draw::begin rx_sa_srlatch
    set tn 3.9
    set bp 7.1
    set top 12.7

    # --- NMOS row, diffusion tops at tn
    draw::fet ns   n 1    0.15 0.9 [expr {$tn - 0.5}]
    draw::fet nq   n 3    0.15 2.2 [expr {$tn - 1.5}]
    draw::fet nk1  n 0.42 0.3  3.5 [expr {$tn - 0.21}]
    draw::fet nk2  n 0.42 0.3  4.8 [expr {$tn - 0.21}]
    draw::fet nqb  n 3    0.15 6.1 [expr {$tn - 1.5}]
    draw::fet nr   n 1    0.15 7.4 [expr {$tn - 0.5}]

    # --- PMOS row, diffusion bottoms at bp, gates below
    draw::fet ps   p 2    0.15 0.9 [expr {$bp + 1}]    1
    draw::fet pq   ph 5   0.15 2.2 [expr {$bp + 2.5}]  1
    draw::fet pk1  p 0.42 0.3  3.5 [expr {$bp + 0.21}] 1
    draw::fet pk2  p 0.42 0.3  4.8 [expr {$bp + 0.21}] 1
    draw::fet pqb  ph 5   0.15 6.1 [expr {$bp + 2.5}]  1
    draw::fet pr   p 2    0.15 7.4 [expr {$bp + 1}]    1

    # --- rails and well
    draw::rect nwell -0.4 [expr {$bp - 0.5}] 9.1 [expr {$top + 0.65}]
    draw::tap p 0 8.7 0
    draw::tap n 0 8.7 $top
    foreach d {ns nq nk1 nk2 nqb nr} { draw::col $d s 0 }
    foreach d {ps pq pk1 pk2 pqb pr} { draw::col $d s $top }

    # --- gate straps: sb, qb, q, rb
    # Inverter pairs whose gates share a net sit in one column, with the PMOS row turned so that
    # its gates face the channel.
    foreach {n p} {ns ps nk1 pk1 nk2 pk2 nr pr} {
        lassign [draw::pin $n g] x y1
        lassign [draw::pin $p g] x y2
        draw::v metal1 $x $y1 $y2 0.29
    }

    # --- drains: PMOS to NMOS in m3, one stack on each body
    foreach {n p} {ns ps nq pq nk1 pk1 nk2 pk2 nqb pqb nr pr} {
        set x [draw::colvia $n d [expr {$tn - 0.3}]]
        draw::colvia $p d [expr {$bp + 0.3}]
        draw::via2 $x [expr {$tn - 0.3}]
        draw::via2 $x [expr {$bp + 0.3}]
        draw::v metal3 $x [expr {$tn - 0.3}] [expr {$bp + 0.3}] 0.37
    }

    # --- channel tracks in m2
    set ys  [expr {$tn + 0.35}]
    set yr  [expr {$tn + 0.85}]
    set yq  [expr {$tn + 1.35}]
    set yqb [expr {$tn + 1.85}]
    set ysb [expr {$tn + 2.35}]
    set yrb [expr {$tn + 2.85}]

    # s: ns/ps drain to nqb gate
    set xs [lindex [draw::pin ns d] 0]
    draw::via2 $xs $ys
    draw::gatevia nqb $ys
    draw::h metal2 $ys $xs [lindex [draw::pin nqb g] 0]

    # r: nr/pr drain to nq gate
    set xr [lindex [draw::pin nr d] 0]
    draw::via2 $xr $yr
    draw::gatevia nq $yr
    draw::h metal2 $yr [lindex [draw::pin nq g] 0] $xr

    # q: pq/nq and pk1/nk1 drains to the q strap (pk2/nk2 gates)
    set xq1 [lindex [draw::pin nq d] 0]
    set xq2 [lindex [draw::pin nk1 d] 0]
    set xqs [lindex [draw::pin nk2 g] 0]
    draw::via2 $xq1 $yq
    draw::via2 $xq2 $yq
    draw::via1 $xqs $yq
    draw::h metal2 $yq $xq1 $xqs

    # qb: pqb/nqb and pk2/nk2 drains to the qb strap (pk1/nk1 gates)
    set xqbs [lindex [draw::pin nk1 g] 0]
    set xqb1 [lindex [draw::pin nk2 d] 0]
    set xqb2 [lindex [draw::pin nqb d] 0]
    draw::via1 $xqbs $yqb
    draw::via2 $xqb1 $yqb
    draw::via2 $xqb2 $yqb
    draw::h metal2 $yqb $xqbs $xqb2

    # sb: strap to pq gate, port pad on m3 at the left edge
    set xsb [lindex [draw::pin ns g] 0]
    draw::via1 $xsb $ysb
    draw::gatevia pq $ysb
    draw::pad3 0.4 $ysb
    draw::h metal2 $ysb 0.4 [lindex [draw::pin pq g] 0]

    # rb: pqb gate to strap, port pad on m3 at the right edge
    set xrb [lindex [draw::pin nr g] 0]
    draw::gatevia pqb $yrb
    draw::via1 $xrb $yrb
    draw::pad3 8.3 $yrb
    draw::h metal2 $yrb [lindex [draw::pin pqb g] 0] 8.3

    # --- ports
    draw::port sb  metal3 0.4   $ysb
    draw::port rb  metal3 8.3   $yrb
    draw::port q   metal3 $xq1  $yq
    draw::port qb  metal3 $xqb2 $yqb
    draw::port vdd metal1 4.35 $top
    draw::port vss metal1 4.35 0
    set ::draw::size(rx_sa_srlatch) [list 8.7 $top]
}
