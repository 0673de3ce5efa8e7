####################################################################################################
# rx_sa_select.tcl        select latch with force mux, two tiers
####################################################################################################
namespace eval mux {
    variable x0    0.8
    variable pitch 1.3
}

# x of column i
proc mux::x {i {dx 0}} {
    variable x0
    variable pitch
    return [expr {$x0 + $pitch * $i + $dx}]
}

# via1 under via2
proc mux::stack {x y} {
    draw::via1 $x $y
    draw::via2 $x $y
}

# m2 as tall as a via2 pad between two pads too close for a 0.2 track (no notch)
proc mux::bar {y x1 x2} {
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    draw::rect metal2 [expr {$x1 - 0.185}] [expr {$y - 0.185}] [expr {$x2 + 0.185}] [expr {$y + 0.185}]
}

# x of a column pin
proc mux::px {name which} {
    return [lindex [draw::pin $name $which] 0]
}

proc rx_sa_select {} {
    draw::begin rx_sa_select
    set width [mux::x 11 0.8]

    # tier 1: NMOS tops and PMOS bottoms in the tables below; tier 2: PMOS tops, NMOS bottoms
    set tp2 14.3
    set bn2 18.5

    # ==============================================================================================
    # tier 1: clocked inverters and keeper
    # ==============================================================================================
    # Tier 1 has vss at 0 and vdd at 10.7 and is drawn like the SR latch.
    # Enables on the left, data and keeper on the right, so that d stays within the right half.
    # Nk0/Pk0 sit 0.35 clear of the d tracks: their gate strap carries d across the channel.
    # Nk1 sits low so that ckb leaves its gate below the d track.

    # --- NMOS row (not turned), gates up
    foreach {name col w l top} {
        na1a 1  2    0.15 3.4
        na1b 2  2    0.15 3.4
        nb1a 3  2    0.15 3.4
        nb1b 4  2    0.15 3.4
        na2a 5  2    0.15 3.4
        na2b 6  2    0.15 3.4
        nb2a 7  2    0.15 3.4
        nb2b 8  2    0.15 3.4
        nk2  9  0.42 0.3  3.4
        nk0  10 0.42 0.15 2.75
        nk1  11 0.42 0.3  1.42
    } {
        draw::fet $name n $w $l [mux::x $col] [expr {$top - $w / 2.0}]
    }

    # --- PMOS row (turned), gates down
    foreach {name col w l bottom} {
        pa1a 1  3    0.15 7.1
        pa1b 2  3    0.15 7.1
        pb1a 3  3    0.15 7.1
        pb1b 4  3    0.15 7.1
        pa2a 5  3    0.15 7.1
        pa2b 6  3    0.15 7.1
        pb2a 7  3    0.15 7.1
        pb2b 8  3    0.15 7.1
        pk2  9  0.42 0.3  7.1
        pk0  10 0.42 0.15 7.75
        pk1  11 0.42 0.3  7.1
    } {
        draw::fet $name p $w $l [mux::x $col] [expr {$bottom + $w / 2.0}] 1
    }

    # ==============================================================================================
    # tier 2: enables and force mux
    # ==============================================================================================
    # Tier 2 mirrors tier 1, with vdd at 10.7 and vss at 21.4.

    # --- PMOS row (not turned), gates up
    foreach {name col w} {
        pg3 0  3
        pg1 1  3
        pg2 2  3
        pg5 3  3
        pg4 4  3
        pg6 5  3
        pi2 6  2
        pi1 7  0.84
        pf2 8  3
        pf1 9  3
        pf4 10 2
        pf3 11 2.5
    } {
        draw::fet $name p $w 0.15 [mux::x $col] [expr {$tp2 - $w / 2.0}]
    }

    # --- NMOS row (turned), gates down
    foreach {name col w} {
        ng3 0  2
        ng1 1  2.2
        ng2 2  2.2
        ng5 3  2.2
        ng4 4  2.2
        ng6 5  2
        ni2 6  1
        ni1 7  0.42
        nf2 8  1
        nf1 9  1
        nf4 10 2
        nf3 11 1.5
    } {
        draw::fet $name n $w 0.15 [mux::x $col] [expr {$bn2 + $w / 2.0}] 1
    }

    # ==============================================================================================
    # rails and well
    # ==============================================================================================
    draw::rect nwell -0.4 6.6 [expr {$width + 0.4}] 14.8
    draw::tap p 0 $width 0
    draw::tap n 0 $width 10.7
    draw::tap p 0 $width 21.4

    foreach {name pin} {na1a s na1b s nb1a s nb1b s nk0 s nk1 d} { draw::col $name $pin 0 }
    foreach {name pin} {pa1a s pa1b s pb1a s pb1b s pk0 s pk1 d} { draw::col $name $pin 10.7 }
    foreach {name pin} {
        pg3 s pg1 s pg2 d pg5 s pg4 d pg6 d pi2 s pi1 s pf4 d pf3 d
    } { draw::col $name $pin 10.7 }
    foreach {name pin} {
        ng3 s ng2 d ng5 s ng6 d ni2 s ni1 s nf2 s nf4 s
    } { draw::col $name $pin 21.4 }

    # vss rails joined in m3 along the left edge
    mux::stack 0.4 0
    mux::stack 0.4 21.4
    draw::v metal3 0.4 0 21.4 0.37

    # --- gate straps
    foreach {n p} {
        na2a pa2a na2b pa2b nb2a pb2a nb2b pb2b nk2 pk2 nk0 pk0
        ng3 pg3 ng1 pg1 ng2 pg2 ng5 pg5 ng4 pg4 ng6 pg6 ni2 pi2 ni1 pi1 nf2 pf2 nf1 pf1 nf4 pf4
        nf3 pf3
    } {
        lassign [draw::pin $n g] x y1
        lassign [draw::pin $p g] x y2
        draw::v metal1 $x $y1 $y2 0.29
    }

    # ==============================================================================================
    # tier 1 wiring
    # ==============================================================================================

    # --- d: data and keeper drains to the nk0/pk0 strap, pad at the right edge on the PMOS track
    set xd [mux::x 11]
    foreach {name pin} {na2a d na2b s nb2a d nb2b s nk2 s} { draw::colvia $name $pin 3.1 }
    draw::gatevia nk0 3.1
    draw::h metal2 3.1 [mux::px na2a d] [mux::x 10]
    foreach {name pin} {pa2a d pa2b s pb2a d pb2b s pk2 s} { draw::colvia $name $pin 7.4 }
    draw::gatevia pk0 7.4
    draw::h metal2 7.4 [mux::px pa2a d] $xd
    draw::pad3 $xd 7.4

    # --- stack nodes na nb nk under the NMOS
    foreach {name pin} {na1a d na1b d na2a s na2b d} { draw::colvia $name $pin 2.3 }
    draw::h metal2 2.3 [mux::px na1a d] [mux::px na2b d]
    foreach {name pin} {nb1a d nb1b d nb2a s nb2b d} { draw::colvia $name $pin 1.8 }
    draw::h metal2 1.8 [mux::px nb1a d] [mux::px nb2b d]
    foreach {name pin} {nk2 d nk1 s} { draw::colvia $name $pin 1.2 }
    draw::h metal2 1.2 [mux::px nk2 d] [mux::px nk1 s]

    # --- stack nodes pa pb pk over the PMOS
    foreach {name pin} {pa1a d pa1b d pa2a s pa2b d} { draw::colvia $name $pin 8.3 }
    draw::h metal2 8.3 [mux::px pa1a d] [mux::px pa2b d]
    foreach {name pin} {pb1a d pb1b d pb2a s pb2b d} { draw::colvia $name $pin 9.2 }
    draw::h metal2 9.2 [mux::px pb1a d] [mux::px pb2b d]
    foreach {name pin} {pk2 d pk1 s} { draw::colvia $name $pin 8.7 }
    draw::h metal2 8.7 [mux::px pk2 d] [mux::px pk1 s]

    # --- db: nk0/pk0 drains in m3 over both d tracks, to the nk2/pk2 strap
    # The line is set 0.28 right of the drains to keep it off the d strap.
    set xdb [mux::x 10 0.5]
    foreach {name y} {nk0 2.54 pk0 7.96} {
        draw::colvia $name d $y
        draw::via2 $xdb $y
        mux::bar $y [mux::px $name d] $xdb
    }
    draw::v metal3 $xdb 2.54 7.96 0.37
    draw::via2 $xdb 5.5
    draw::via1 [mux::x 9] 5.5
    draw::h metal2 5.5 [mux::x 9] $xdb

    # --- channel tracks
    # gp, gm on the NMOS enables; gpb, gmb on the PMOS enables
    foreach name {na1a na1b nb1a nb1b} { draw::gatevia $name 3.75 }
    draw::via2 [mux::x 0 0.65] 3.75
    draw::h metal2 3.75 [mux::x 0 0.65] [mux::x 2]
    draw::via2 [mux::x 4 0.65] 3.75
    draw::h metal2 3.75 [mux::x 3] [mux::x 4 0.65]
    foreach name {pa1a pa1b pb1a pb1b} { draw::gatevia $name 6.75 }
    draw::via2 [mux::x 1 0.65] 6.75
    draw::h metal2 6.75 [mux::x 1] [mux::x 2]
    draw::via2 [mux::x 3 0.65] 6.75
    draw::h metal2 6.75 [mux::x 3] [mux::x 4]

    # apb, amb on the data straps, pads between the straps
    foreach col {5 6} { draw::via1 [mux::x $col] 3.9 }
    draw::h metal2 3.9 [mux::x 5] [mux::x 6]
    draw::pad3 [mux::x 5 0.65] 3.9
    foreach col {7 8} { draw::via1 [mux::x $col] 4.7 }
    draw::h metal2 4.7 [mux::x 7] [mux::x 8]
    draw::pad3 [mux::x 7 0.65] 4.7

    # ckb on nk1, below the d track
    draw::gatevia nk1 2.3
    draw::pad3 $xd 2.3

    # ck on pk1, to the tier 2 line
    # The line rises between pk2 and pk0, clear of the d columns.
    set xck [mux::x 9 0.8]
    draw::gatevia pk1 6.3
    draw::pad3 $xd 6.3
    draw::via2 $xck 6.3
    draw::h metal2 6.3 $xck $xd

    # --- lines to tier 2: gp gpb gmb gm ck
    # m3 between the columns, joined to the drains by short m2 bars
    draw::v metal3 [mux::x 0 0.65] 3.75 18.8  0.37
    draw::v metal3 [mux::x 1 0.65] 6.75 18.8  0.37
    draw::v metal3 [mux::x 3 0.65] 6.75 18.8  0.37
    draw::v metal3 [mux::x 4 0.65] 3.75 18.8  0.37
    draw::v metal3 $xck            6.3  14.65 0.37

    # ==============================================================================================
    # tier 2 wiring
    # ==============================================================================================

    # --- PMOS row: outputs at 14.0, pf1 at 13.4
    set yo 14.0
    draw::colvia pg3 d $yo
    draw::via2 [mux::x 0 0.65] $yo
    mux::bar $yo [mux::px pg3 d] [mux::x 0 0.65]

    draw::colvia pg1 d $yo
    draw::colvia pg2 s $yo
    draw::via2 [mux::x 1 0.65] $yo
    mux::bar $yo [mux::px pg1 d] [mux::px pg2 s]

    draw::colvia pg5 d $yo
    draw::colvia pg4 s $yo
    draw::via2 [mux::x 3 0.65] $yo
    mux::bar $yo [mux::px pg5 d] [mux::px pg4 s]

    draw::colvia pg6 s $yo
    draw::via2 [mux::x 4 0.65] $yo
    mux::bar $yo [mux::x 4 0.65] [mux::px pg6 s]

    mux::stack [mux::px pi2 d] $yo
    mux::stack [mux::px pi1 d] $yo

    draw::colvia pf2 d $yo
    mux::stack [mux::px pf1 s] $yo
    draw::h metal2 $yo [mux::px pf2 d] [mux::px pf1 s]

    foreach {name pin} {pf2 s pf1 d pf4 s pf3 s} { draw::colvia $name $pin 13.4 }
    draw::h metal2 13.4 [mux::px pf2 s] [mux::px pf3 s]

    # --- NMOS row: outputs at 18.8, stack nodes at 19.3
    set yo 18.8
    draw::colvia ng3 d $yo
    draw::via2 [mux::x 0 0.65] $yo
    mux::bar $yo [mux::px ng3 d] [mux::x 0 0.65]

    draw::colvia ng1 d $yo
    draw::via2 [mux::x 1 0.65] $yo
    mux::bar $yo [mux::px ng1 d] [mux::x 1 0.65]

    draw::colvia ng4 s $yo
    draw::via2 [mux::x 3 0.65] $yo
    mux::bar $yo [mux::x 3 0.65] [mux::px ng4 s]

    draw::colvia ng6 s $yo
    draw::via2 [mux::x 4 0.65] $yo
    mux::bar $yo [mux::x 4 0.65] [mux::px ng6 s]

    mux::stack [mux::px ni2 d] $yo
    mux::stack [mux::px ni1 d] $yo

    mux::stack [mux::px nf1 s] $yo
    draw::colvia nf3 s $yo
    draw::h metal2 $yo [mux::px nf1 s] [mux::px nf3 s]

    foreach {a pa b pb} {ng1 s ng2 s ng5 d ng4 d nf2 d nf1 d nf4 d nf3 d} {
        draw::colvia $a $pa 19.3
        draw::colvia $b $pb 19.3
        draw::h metal2 19.3 [mux::px $a $pa] [mux::px $b $pb]
    }

    # --- sel, fenb, selb across the channel
    foreach x [list [mux::px pi2 d] [mux::px pi1 d] [mux::px pf1 s]] {
        draw::v metal3 $x 14.0 18.8 0.37
    }

    # --- channel tracks on the straps
    # ck: from the tier 1 line to both NANDs
    foreach col {1 4} { draw::via1 [mux::x $col] 14.65 }
    draw::via2 $xck 14.65
    draw::h metal2 14.65 [mux::x 1] $xck

    # dprev on its strap at the right edge
    draw::via1 $xd 14.65
    draw::pad3 $xd 14.65

    # gpb and gmb to their inverters, fenb to the AOI22
    draw::via1 [mux::x 0] 15.15
    draw::via2 [mux::x 1 0.65] 15.15
    draw::h metal2 15.15 [mux::x 0] [mux::x 1 0.65]
    draw::via2 [mux::x 3 0.65] 15.15
    draw::via1 [mux::x 5] 15.15
    draw::h metal2 15.15 [mux::x 3 0.65] [mux::x 5]
    draw::via2 [mux::px pi1 d] 15.15
    draw::via1 [mux::x 10] 15.15
    draw::h metal2 15.15 [mux::px pi1 d] [mux::x 10]

    # sel to the ck & sel NAND
    draw::via1 [mux::x 2] 15.65
    draw::via2 [mux::px pi2 d] 15.65
    draw::h metal2 15.65 [mux::x 2] [mux::px pi2 d]

    # fen, pad on the pf2/nf2 strap
    draw::via1 [mux::x 7] 15.65
    draw::via1 [mux::x 8] 15.65
    draw::pad3 [mux::x 8] 15.65
    draw::h metal2 15.65 [mux::x 7] [mux::x 8]

    # selb to the ck & selb NAND and the sel inverter
    foreach col {3 6} { draw::via1 [mux::x $col] 16.15 }
    draw::via2 [mux::px pf1 s] 16.15
    draw::h metal2 16.15 [mux::x 3] [mux::px pf1 s]

    # fval, pad clear of the selb line
    draw::via1 [mux::x 9] 16.65
    draw::pad3 [mux::x 9 0.65] 16.65
    draw::h metal2 16.65 [mux::x 9] [mux::x 9 0.65]

    # ==============================================================================================
    # ports
    # ==============================================================================================
    # The right edge faces the other select latch across the quad's centre gap and carries the
    # loop and clock pads.
    draw::port apb   metal3 [mux::x 5 0.65] 3.9
    draw::port amb   metal3 [mux::x 7 0.65] 4.7
    draw::port dprev metal3 $xd             14.65
    draw::port fen   metal3 [mux::x 8]      15.65
    draw::port fval  metal3 [mux::x 9 0.65] 16.65
    draw::port ck    metal3 $xd             6.3
    draw::port ckb   metal3 $xd             2.3
    draw::port d     metal3 $xd             7.4
    draw::port vdd   metal1 [expr {$width / 2}] 10.7
    draw::port vss   metal1 [expr {$width / 2}] 0
    set ::draw::size(rx_sa_select) [list $width 21.4]
}
