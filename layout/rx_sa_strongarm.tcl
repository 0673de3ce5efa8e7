####################################################################################################
# rx_sa_strongarm.tcl     StrongARM with aux threshold pair
####################################################################################################
# Shared-diffusion rows, mirror-symmetric about the centre line, from the vss rail up: tail (16
# fingers), input pairs, NMOS latch, and PMOS latch with the resets. Every net that joins two rows
# runs straight up or with short jogs, so no long p, q or tail track is left. The fingers are
# drawn from plain layers because the generator places one finger only.

namespace eval strongarm {}

# --- device layers
proc strongarm::diff {type x1 x2 y1 y2} {
    draw::rect [expr {$type eq "n" ? "ndiffusion" : "pdiffusion"}] $x1 $y1 $x2 $y2
}

# contact column over a diffusion from y1 to y2: licon, li, mcon and m1 0.23 wide
proc strongarm::contact {type x y1 y2} {
    set cont [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    draw::rect $cont   [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    draw::rect locali  [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
    draw::rect viali   [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    draw::rect metal1  [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc strongarm::gate {x l y1 y2} {
    draw::rect poly [expr {$x - $l / 2}] $y1 [expr {$x + $l / 2}] $y2
}

# poly contact with its li and m1 pads, centred on (x, y)
proc strongarm::pcont {x y} {
    draw::rect poly     [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    draw::rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw::rect locali   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    draw::rect viali    [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw::rect metal1   [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# a row of contacts from x0 on: each item is a contact's net and the gate length that follows it
# (0 ends the row), sp the space from a contact to a gate; fills xs(NAME) with the contact
# centres, and draws diffusion and contacts
proc strongarm::row {type x0 y1 y2 items {sp 0.08}} {
    upvar xs xs
    set x $x0
    set first $x0
    set gates {}
    foreach {name l} $items {
        set xs($name) $x
        strongarm::contact $type $x $y1 $y2
        if {$l > 0} {
            lappend gates [expr {$x + 0.085 + $sp + $l / 2}] $l
            set x [expr {$x + 0.17 + 2 * $sp + $l}]
        }
    }
    strongarm::diff $type [expr {$first - 0.145}] [expr {$x + 0.145}] $y1 $y2
    return $gates
}

proc rx_sa_strongarm {} {
    draw::begin rx_sa_strongarm
    # width no less than the SR latch above it in the quad
    set w  8.7
    set xc [expr {$w / 2}]
    set h  18.0

    # rows: diffusion bottoms and tops
    set tb 0.95
    set tt [expr {$tb + 2.0}]
    set ib [expr {$tt + 0.6}]
    set it [expr {$ib + 4}]
    set lb 10.05
    set lt [expr {$lb + 4}]
    set pb [expr {$lt + 1.35}]
    set pt [expr {$pb + 1.5}]

    # m1 input tracks above the input row, each with its pad on one side
    set y(inn) [expr {$it + 0.45}]
    set y(inp) [expr {$it + 0.95}]
    set y(thp) [expr {$it + 1.45}]
    set y(thn) [expr {$it + 1.95}]
    set y(tailbar) [expr {$tt + 0.3}]
    set y(qlink)   [expr {$ib + 0.25}]
    set y(plink)   [expr {$ib + 0.75}]
    set y(up)      [expr {$it - 0.25}]
    set y(down)    [expr {$lb - 0.25}]
    set y(xn)      [expr {$lt + 0.3}]
    set y(xp)      [expr {$lt + 0.8}]
    set y(jog)     [expr {$pb - 0.3}]
    set y(ckbar)   [expr {$pt + 0.52}]
    set y(xpad)    [expr {$pb + 1.0}]
    set xck  0.6
    set xpl  [expr {$xc - 3.15}]
    set xpr  [expr {$xc + 3.15}]

    # --- rails and well
    draw::rect nwell -0.4 [expr {$lt + 0.7}] [expr {$w + 0.4}] [expr {$h + 0.65}]
    draw::tap p 0 $w 0
    draw::tap n 0 $w $h

    # --- tail: 16 fingers of 2 um between tail (even) and vss (odd) contacts, gates joined
    # by a poly bar below
    set items {}
    for {set j 0} {$j <= 16} {incr j} { lappend items t$j [expr {$j < 16 ? 0.15 : 0}] }
    set gates [strongarm::row n [expr {$xc - 3.52}] $tb $tt $items 0.06]
    foreach {xg l} $gates { strongarm::gate $xg $l [expr {$tb - 0.45}] [expr {$tt + 0.13}] }
    draw::rect poly [expr {$xck - 0.165}] [expr {$tb - 0.45}] [expr {[lindex $gates end-1] + 0.075}] [expr {$tb - 0.12}]
    strongarm::pcont $xck [expr {$tb - 0.3}]
    for {set j 0} {$j <= 16} {incr j} {
        if {$j % 2} {
            draw::v metal1 $xs(t$j) 0 $tb 0.23
        } else {
            draw::v metal1 $xs(t$j) $tt $y(tailbar) 0.23
        }
    }
    draw::h metal1 $y(tailbar) [expr {$xs(t0) - 0.115}] [expr {$xs(t16) + 0.115}] 0.23

    # --- input row: M1 M1a M2a M2 | M2 M2a M1a M1 at a 0.63 um contact pitch, tail contacts
    # shared, p outer and q inner; dummy poly at both ends
    set items {c0 0.3 c1 0.3 c2 0.3 c3 0.3 c4 0.3 c5 0.3 c6 0.3 c7 0.3 c8 0}
    set gates [strongarm::row n [expr {$xc - 2.52}] $ib $it $items]
    set nets {inp thn thp inn inn thp thn inp}
    foreach {xg l} $gates net $nets {
        strongarm::gate $xg $l [expr {$ib - 0.13}] $y($net)
        strongarm::pcont $xg $y($net)
        lappend gx($net) $xg
    }
    foreach xd [list [expr {$xs(c0) - 0.37}] [expr {$xs(c8) + 0.37}]] {
        strongarm::gate $xd 0.3 [expr {$ib - 0.13}] [expr {$it + 0.13}]
    }

    # tail contacts down to the bar
    foreach c {c0 c2 c4 c6 c8} { draw::v metal1 $xs($c) $y(tailbar) $ib 0.23 }

    # p and q: the two halves joined by m2 links over the row's bottom. The p link runs above
    # the q link: with p below, p had 0.45 fF more than q (its contacts are the outer ones). The
    # q link runs 0.6 um past the p link at both ends to balance p's longer jogs (0.21 fF)
    set xl [expr {$xs(c1) - 0.16}]
    set xr [expr {$xs(c7) + 0.16}]
    foreach {net cs ext} {plink {c1 c7} 0 qlink {c3 c5} 0.6} {
        foreach c $cs { draw::via1 $xs($c) $y($net) }
        draw::h metal2 $y($net) [expr {$xl - $ext}] [expr {$xr + $ext}]
    }

    # tracks and pads: inp and thn on the left, inn and thp on the right, each pad at its own y
    foreach net {inp thn} {
        draw::h metal1 $y($net) $xpl [expr {[lindex $gx($net) end] + 0.145}] 0.23
        draw::via1 $xpl $y($net)
        draw::pad3 $xpl $y($net)
    }
    foreach {net dy} {inn -0.5 thp 1.5} {
        draw::h metal1 $y($net) [expr {[lindex $gx($net) 0] - 0.145}] $xpr 0.23
        draw::via1 $xpr $y($net)
        draw::via2 $xpr $y($net)
        draw::v metal2 $xpr $y($net) [expr {$y($net) + $dy}] 0.37
        set ypad($net) [expr {$y($net) + $dy}]
        draw::v metal3 $xpr $y($net) $ypad($net) 0.37
        draw::pad3 $xpr $ypad($net)
    }

    # --- NMOS latch: M3 M4 | M4 M3, one finger each at the PMOS row's 0.44 um pitch, drains
    # in line with the PMOS drains of the same net
    set xlatch {}
    foreach {xa na} [list [expr {$xc - 2.77}] {xn p} [expr {$xc - 0.88}] {q xp} \
                          [expr {$xc + 0.44}] {xp q} [expr {$xc + 2.33}] {p xn}] {
        set xb [expr {$xa + 0.44}]
        strongarm::row n $xa $lb $lt [list l$xa 0.15 l$xb 0] 0.06
        lappend xlatch [expr {$xa + 0.22}]
    }

    # --- PMOS row: resets and PMOS latch, M5 and M6 on the latch's gate lines; the p contacts
    # sit over the input row's
    set prow [list \
        [expr {$xc - 3.21}] {vdd 0.15 xnl 0.15 vdd 0.15 pl 0} \
        [expr {$xc - 1.32}] {ql 0.15 vdd 0.15 xpl 0.15 vdd 0.15 xpr 0.15 vdd 0.15 qr 0} \
        [expr {$xc + 1.89}] {pr 0.15 vdd 0.15 xnr 0.15 vdd 0}]
    set pgates {}
    foreach {xa items} $prow {
        set named {}
        set k 0
        foreach {net l} $items {
            lappend named [expr {$net eq "vdd" ? "vdd[incr k]_$xa" : $net}] $l
        }
        foreach {xg l} [strongarm::row p $xa $pb $pt $named 0.06] { lappend pgates $xg }
        foreach {net l} $named {
            if {[string match vdd* $net]} { draw::v metal1 $xs($net) $pt $h 0.23 }
        }
    }

    # latch gates through both rows; resets on ck up to a poly bar
    foreach xg $xlatch {
        strongarm::gate $xg 0.15 [expr {$lb - 0.13}] [expr {$pt + 0.13}]
    }
    foreach xg $pgates {
        set latchgate 0
        foreach xm $xlatch { if {abs($xm - $xg) < 0.01} { set latchgate 1 } }
        if {!$latchgate} {
            strongarm::gate $xg 0.15 [expr {$pb - 0.13}] [expr {$y(ckbar) + 0.165}]
        }
    }
    draw::rect poly [expr {$xck - 0.165}] [expr {$y(ckbar) - 0.165}] \
        [expr {[lindex $pgates end] + 0.075}] [expr {$y(ckbar) + 0.165}]
    strongarm::pcont $xck $y(ckbar)

    # ck: m2 up the left edge from the tail's bar to the resets' bar
    foreach yv [list [expr {$tb - 0.3}] $y(ckbar)] {
        draw::via1 $xck $yv
    }
    draw::v metal2 $xck [expr {$tb - 0.3}] $y(ckbar)
    set y(ckpad) 4.5
    draw::pad3 $xck $y(ckpad)

    # cross-coupling in m1 across the channel: each gate contact sits 0.18 off its gate line, away
    # from the drain line that runs on up to the PMOS row
    foreach s {-1 1} {
        set xdn [expr {$xc + $s * 2.77}]
        set xdp [expr {$xc + $s * 0.44}]
        set xg3 [expr {$xc + $s * 2.37}]
        set xg4 [expr {$xc + $s * 0.84}]
        draw::v metal1 $xdn $lt $pb 0.23
        draw::v metal1 $xdp $lt $pb 0.23
        strongarm::pcont $xg3 $y(xp)
        strongarm::pcont $xg4 $y(xn)
        draw::h metal1 $y(xp) $xdp $xg3 0.23
        draw::h metal1 $y(xn) $xdn $xg4 0.23
        draw::h metal1 $y(xp) $xdp $xc 0.23

        # p and q up in m2 with a jog to the latch source, on from its top with a jog to the
        # reset. No m2 over the latch columns (0.5 fF on p and q); p's m2 straight past the
        # latch, over open field, had 0.24 fF more than q
        foreach {xi xm xr} [list [expr {$xc + $s * 1.89}] [expr {$xc + $s * 2.33}] [expr {$xc + $s * 1.89}] \
                                 [expr {$xc + $s * 0.63}] [expr {$xc + $s * 0.88}] [expr {$xc + $s * 1.32}]] {
            draw::via1 $xi $y(up)
            draw::v metal2 $xi $y(up) $y(down)
            draw::h metal2 $y(down) $xi $xm
            draw::v metal2 $xm $y(down) [expr {$lb + 0.2}]
            draw::via1 $xm [expr {$lb + 0.2}]
            draw::via1 $xm [expr {$lt - 0.2}]
            draw::v metal2 $xm [expr {$lt - 0.2}] $y(jog)
            draw::h metal2 $y(jog) $xm $xr
            draw::v metal2 $xr $y(jog) [expr {$pb + 0.2}]
            draw::via1 $xr [expr {$pb + 0.2}]
        }
    }

    # xn and xp: the two halves joined by m2 links over the PMOS row; the pads, mirror-symmetric,
    # reach down and up to their links. xn's latch drains are the outer ones and face open field
    # (0.5 fF more to vss), so xp's link is wider and longer and its channel lines meet at the
    # centre line; 0.3 fF is left
    foreach {net xd xp dy reach wide} [list xn [expr {$xc - 2.77}] [expr {$xc - 1.985}] -0.25 2.93 0.2 \
                                            xp [expr {$xc - 0.44}] [expr {$xc + 1.985}] 0.25 3.5  0.3] {
        set yl [expr {$y(xpad) + $dy}]
        draw::via1 $xd $yl
        draw::via1 [expr {2 * $xc - $xd}] $yl
        draw::h metal2 $yl [expr {$xc - $reach}] [expr {$xc + $reach}] $wide
        draw::via2 $xp $yl
        draw::v metal3 $xp $yl [expr {$y(xpad) - $dy}] 0.37
        draw::rect metal3 [expr {$xp - 0.185}] [expr {$y(xpad) - 0.35}] \
            [expr {$xp + 0.185}] [expr {$y(xpad) + 0.35}]
        set xpad($net) $xp
    }

    # --- ports
    draw::port inp metal3 $xpl       $y(inp)
    draw::port inn metal3 $xpr       $ypad(inn)
    draw::port thp metal3 $xpr       $ypad(thp)
    draw::port thn metal3 $xpl       $y(thn)
    draw::port ck  metal3 $xck       $y(ckpad)
    draw::port xp  metal3 $xpad(xp)  $y(xpad)
    draw::port xn  metal3 $xpad(xn)  $y(xpad)
    draw::port vdd metal1 $xc        $h
    draw::port vss metal1 $xc        0
    set ::draw::size(rx_sa_strongarm) [list $w $h]
    set ::draw::nwell(rx_sa_strongarm) [expr {$lt + 0.7}]
}
