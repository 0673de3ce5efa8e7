####################################################################################################
# rx_sa_strongarm.tcl     StrongARM with aux threshold pair
####################################################################################################
namespace eval strongarm {
    array set unit {}
}

# --- generator placement
# At L = 0.15 with nf 2 or more the generator alternates the gate contact between the fingers'
# two ends. Such a device has gates on both sides, and its inner columns leave through via1.
# One generator call with its diffusion centred on (cx, cy). side: top or bot (every gate
# contact on that end), alt (the generator alternates, first finger at the bottom); flip
# mirrors the device about its own centre. Fills unit(NAME,cols) with the column x's left to
# right, unit(NAME,gates) with {x y side} of each finger's gate contact, and unit(NAME,y) with
# the diffusion's bottom and top.
proc strongarm::fet {name type w l nf cx cy side {flip 0}} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set pitch [expr {$l < 0.26 ? 0.48 : $l + 0.29}]
    if {$nf == 1} { set pitch [expr {$l + 0.29}] }
    set half [expr {$nf * $pitch / 2 + 0.145}]
    if {$type eq "n"} {
        set dev sky130::sky130_fd_pr__nfet_01v8
        set xb $half
        set reach 0.44
        set gy 0.275
    } else {
        set dev sky130::sky130_fd_pr__pfet_01v8
        set xb [expr {$half + 0.18}]
        set reach 0.5
        set gy 0.32
    }
    # bounding box below and above the diffusion
    switch $side {
        top { set below 0.13;   set above $reach; set topc 1; set botc 0 }
        bot { set below $reach; set above 0.13;   set topc 0; set botc 1 }
        alt { set below $reach; set above $reach; set topc 1; set botc 1 }
    }
    set x1 [expr {$cx - $xb}]
    set y1 [expr {$cy - $w / 2 - $below}]
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x1]um [format %.3f $y1]um
    magic::gencell $dev $name w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    set x0 [expr {$cx - $nf * $pitch / 2}]
    set cols {}
    for {set j 0} {$j <= $nf} {incr j} { lappend cols [expr {$x0 + $j * $pitch}] }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$x0 + ($k + 0.5) * $pitch}]
        if {$side eq "alt"} {
            set s [expr {$k % 2 ? "top" : "bot"}]
        } else {
            set s $side
        }
        set yg [expr {$s eq "top" ? $cy + $w / 2 + $gy : $cy - $w / 2 - $gy}]
        lappend gates [list $xg $yg $s]
    }
    if {$flip} { set gates [lreverse [lmap g $gates {
        list [expr {2 * $cx - [lindex $g 0]}] [lindex $g 1] [lindex $g 2]}]] }
    set strongarm::unit($name,cols)  $cols
    set strongarm::unit($name,gates) $gates
    set strongarm::unit($name,y)     [list [expr {$cy - $w / 2}] [expr {$cy + $w / 2}]]
}

# column j's x, and gate contact k's {x y}
proc strongarm::col {name j} {
    return [lindex $strongarm::unit($name,cols) $j]
}
proc strongarm::gate {name k} {
    return [lrange [lindex $strongarm::unit($name,gates) $k] 0 1]
}

# via1 and via2 on one spot, for an m3 line
proc strongarm::stack {x y} {
    draw::via1 $x $y
    draw::via2 $x $y
}

# m3 line as wide as the via2 pads
proc strongarm::m3 {x y1 y2} {
    draw::v metal3 $x [expr {min($y1, $y2) - 0.185}] [expr {max($y1, $y2) + 0.185}] 0.37
}

# port pad on an m3 line: no via2 of its own, whose m2 pad would crowd the tracks below
proc strongarm::pad {x y} {
    draw::rect metal3 [expr {$x - 0.185}] [expr {$y - 0.35}] [expr {$x + 0.185}] [expr {$y + 0.35}]
}

proc rx_sa_strongarm {} {
    draw::begin rx_sa_strongarm
    # the PMOS row sets the width (six units of nf 2)
    set w  9.5
    set xc [expr {$w / 2}]
    set h  17.9

    # rows: diffusion bottoms
    # Every row mirrors about the centre line (q and its devices on the left, p on the right) for
    # each net to meet the same wiring as its partner.
    set tb 0.95
    set ab 4.25
    set ib 6.75
    set lb 9.9
    set pb 15.1
    set tt [expr {$tb + 2.0}]
    set at [expr {$ab + 2}]
    set it [expr {$ib + 2}]
    set lt [expr {$lb + 4}]
    set pt [expr {$pb + 1.5}]

    # pads: distinct heights 1 um apart, none 1 um above ck: the quad's ck line in m4 runs at ck's
    # height across both slicers of a phase, and an input line 1 um from it took 2.9 fF of ck
    # against the other input's 1.4
    set y(ck)  5.0
    set y(inn) 7.0
    set y(inp) 8.0
    set y(thp) 9.0
    set y(thn) 10.0

    # --- rails and well
    draw::rect nwell -0.4 [expr {$pb - 0.55}] [expr {$w + 0.4}] [expr {$h + 0.65}]
    draw::tap p 0 $w 0
    draw::tap n 0 $w $h

    # =============================================================================================
    # tail
    # =============================================================================================
    # 16 fingers of 2 um, vss on the even columns (the ends), tail on the odd ones
    strongarm::fet Mt n 2 0.15 16 $xc [expr {$tb + 1.0}] alt

    # ck: a strap over each row of gate contacts, joined past the right end
    set xj [expr {$w - 0.4}]
    set ygb [expr {$tb - 0.275}]
    set ygt [expr {$tt + 0.275}]
    draw::h metal1 $ygb 0.24 [expr {$xj + 0.115}] 0.23
    draw::h metal1 $ygt [expr {[lindex [strongarm::gate Mt 1] 0] - 0.145}] [expr {$xj + 0.115}] 0.23
    draw::v metal1 $xj $ygb $ygt 0.23
    set xck 0.4
    strongarm::stack $xck $ygb

    # vss columns down to the rail in m2; tail columns onto an m2 bar
    set ytb [expr {$tt - 0.25}]
    for {set j 0} {$j <= 16} {incr j} {
        set x [strongarm::col Mt $j]
        if {$j % 2} {
            draw::via1 $x $ytb
        } else {
            draw::via1 $x [expr {$tb + 0.25}]
            draw::v metal2 $x 0 [expr {$tb + 0.25}]
            draw::via1 $x 0
        }
    }
    draw::h metal2 $ytb [strongarm::col Mt 1] [strongarm::col Mt 15]

    # =============================================================================================
    # input pairs
    # =============================================================================================
    # One unit of nf 4 (tail, drain, tail, drain, tail) for each device, with a dummy at each
    # row's ends. The inputs' gates are at the bottom and the thresholds' at the top, which lets
    # the two rows' columns meet in m1 between them and keeps the thresholds, driven by the DAC,
    # away from the tail and its ck straps.
    set uq [expr {$xc - 1.46}]
    set up [expr {$xc + 1.46}]
    set ud 3.495
    strongarm::fet Maq n 2 0.3 4 $uq [expr {$ab + 1}] bot
    strongarm::fet Map n 2 0.3 4 $up [expr {$ab + 1}] bot
    strongarm::fet Miq n 2 0.3 4 $uq [expr {$ib + 1}] top
    strongarm::fet Mip n 2 0.3 4 $up [expr {$ib + 1}] top
    foreach {row yb side} [list a $ab bot i $ib top] {
        strongarm::fet D${row}l n 2 0.3 1 [expr {$xc - $ud}] [expr {$yb + 1}] $side
        strongarm::fet D${row}r n 2 0.3 1 [expr {$xc + $ud}] [expr {$yb + 1}] $side
    }
    foreach d {Maq Map Dal Dar} {
        foreach x $strongarm::unit($d,cols) { draw::v metal1 $x $at $ib 0.23 }
    }

    # tail up from the bar to the input row's tail columns
    set ytv [expr {$ab + 0.25}]
    foreach u {Maq Map} {
        foreach j {0 2 4} {
            set x [strongarm::col $u $j]
            # the outer columns from the bar's next via in, clear of the gates' via stacks
            set xv [expr {abs($x - $xc) > 2 ? ($x < $xc ? $xc - 2.4 : $xc + 2.4) : $x}]
            draw::v metal2 $xv $ytb $ytv
            draw::h metal2 $ytv $xv $x
            draw::via1 $x $ytv
        }
    }

    # dummies: gate and columns on vss. Left: the tail's end column runs up to them in m1;
    # right: the same in m2 from the tail's other end
    set xl0 [strongarm::col Mt 0]
    set ya [expr {$ab - 0.275}]
    draw::v metal1 $xl0 $tt $ab 0.23
    draw::rect metal1 [expr {$xl0 - 0.115}] [expr {$ya - 0.115}] [lindex [strongarm::gate Dal 0] 0] [expr {$ya + 0.115}]
    set xr0 [strongarm::col Mt 16]
    set xr1 [strongarm::col Dar 1]
    draw::via1 $xr0 $ytb
    draw::h metal2 $ytb $xr1 $xr0
    draw::v metal2 $xr1 $ytb $ytv
    draw::via1 $xr1 $ytv
    lassign [strongarm::gate Dar 0] xg yg
    draw::via1 $xg [expr {$yg - 0.1}]
    draw::h metal2 [expr {$yg - 0.1}] $xg $xr1 0.32
    set ydl [expr {$ab + 1.85}]
    foreach d {Dal Dar} {
        draw::via1 [strongarm::col $d 0] $ydl
        draw::via1 [strongarm::col $d 1] $ydl
        draw::h metal2 $ydl [strongarm::col $d 0] [strongarm::col $d 1]
    }
    foreach d {Dil Dir} {
        lassign [strongarm::gate $d 0] xg yg
        set xd [strongarm::col $d [expr {$d eq "Dil" ? 0 : 1}]]
        set yd [expr {$it - 0.25}]
        set yg [expr {$yg + 0.1}]
        draw::via1 $xg $yg
        draw::via1 $xd $yd
        draw::rect metal2 [expr {min($xg, $xd) - 0.16}] [expr {$yd - 0.16}] \
            [expr {max($xg, $xd) + 0.16}] [expr {$yg + 0.16}]
    }

    # gates: each unit's four contacts strapped, out to an m3 line at the unit's outer end; a
    # via on a strap sits 0.1 off the contacts, clear of the columns
    set yi [expr {$it + 0.275}]
    foreach {u net ys yv} [list Maq inn $ya [expr {$ya - 0.1}] Map inp $ya [expr {$ya - 0.1}] \
                                Miq thp $yi [expr {$yi + 0.1}] Mip thn $yi [expr {$yi + 0.1}]] {
        set xs [lmap g $strongarm::unit($u,gates) {lindex $g 0}]
        set xe [expr {$u in {Maq Miq} ? $xc - 2.9 : $xc + 2.9}]
        draw::h metal1 $ys [tcl::mathfunc::min {*}[concat $xs $xe]] [tcl::mathfunc::max {*}[concat $xs $xe]] 0.23
        draw::v metal1 $xe $ys $yv 0.23
        strongarm::stack $xe $yv
        strongarm::m3 $xe $yv $y($net)
        strongarm::pad $xe $y($net)
        set xport($net) $xe
    }

    # =============================================================================================
    # latches and resets
    # =============================================================================================
    # NMOS latch (M4 left, M3 right) and PMOS row (R2 M6 R4 | R3 M5 R1), nf 2 each with the
    # drains in the middle. M4's channel-side gate is strapped across to M6's, and their other
    # gates are joined by an m3 line that is also the xn port. xn is on the left because the
    # quad routes it to the SR latch's sb.
    set ylc [expr {$lb + 2}]
    set ypc [expr {$pb + 0.75}]
    strongarm::fet M4 n 4 0.15 2 [expr {$xc - 2.28}] $ylc alt 1
    strongarm::fet M3 n 4 0.15 2 [expr {$xc + 2.28}] $ylc alt 0
    foreach {name dx flip} {R2 -3.8 0 M6 -2.28 0 R4 -0.76 0 R3 0.76 1 M5 2.28 1 R1 3.8 1} {
        strongarm::fet $name p 1.5 0.15 2 [expr {$xc + $dx}] $ypc alt $flip
    }

    # cross-coupled gates: straps across the channel, m3 lines from the far contacts
    set ylow  [expr {$lb - 0.375}]
    set yhigh [expr {$pt + 0.32}]
    set ych   [expr {$lt + 0.6}]
    foreach {n net} {M3 xp M4 xn} {
        foreach g $strongarm::unit($n,gates) {
            lassign $g x yg s
            if {$s eq "top"} {
                draw::v metal1 $x $yg [expr {$pb - 0.32}] 0.29
                set xt $x
            } else {
                set xm $x
            }
        }
        strongarm::stack $xm $ylow
        strongarm::stack $xm $yhigh
        strongarm::m3 $xm $ylow $yhigh
        set xpad($net) $xm

        # the strap joins the line past the latch's outer end, where the channel is free
        set xs [expr {$xt < $xc ? $xt - 0.78 : $xt + 0.78}]
        draw::h metal1 $ych $xt $xs 0.23
        strongarm::stack $xs $ych
        draw::h metal3 $ych $xs $xm 0.37
    }

    # xn and xp across the centre: m2 links over the NMOS latch, from the drains on one side
    # to the m3 line on the other
    set y(xnlink) [expr {$lb + 0.75}]
    set y(xplink) [expr {$lb + 1.25}]
    foreach {net from to} [list xnlink M3 $xpad(xn) xplink M4 $xpad(xp)] {
        set xd [strongarm::col $from 1]
        draw::via1 $xd $y($net)
        draw::via2 $to $y($net)
        draw::h metal2 $y($net) $xd $to
    }

    # latch drains up to the PMOS drains; R1 and R2 joined over their row
    set yup [expr {$lt - 0.25}]
    set yjog [expr {$pb + 0.25}]
    foreach {n r} {M3 R1 M4 R2} {
        set x [strongarm::col $n 1]
        draw::via1 $x $yup
        draw::via1 $x $yjog
        draw::v metal2 $x $yup $yjog
        draw::via1 [strongarm::col $r 1] $yjog
        draw::h metal2 $yjog $x [strongarm::col $r 1]
    }

    # p and q: the two drain columns of each input unit joined, then up to the latch sources
    # and on to the resets
    set yls [expr {$lb + 0.25}]
    set yls2 [expr {$lb + 1.75}]
    set yr [expr {$it - 0.25}]
    foreach {u n r} {Mip M3 R3 Miq M4 R4} {
        set xa [strongarm::col $u 1]
        set xb [strongarm::col $u 3]
        draw::via1 $xa $yr
        draw::via1 $xb $yr
        draw::h metal2 $yr $xa $xb
        set xr [expr {abs($xa - $xc) < abs($xb - $xc) ? $xa : $xb}]
        draw::v metal2 $xr $yr $yls
        set xs0 [strongarm::col $n 0]
        set xs2 [strongarm::col $n 2]
        draw::via1 $xs0 $yls
        draw::via1 $xs2 $yls
        draw::h metal2 $yls [expr {min($xr, $xs0)}] [expr {max($xr, $xs2)}]
        # the same jog again 0.5 um above the xp link, as the first lies 0.5 um below the xn
        # link: with one jog only, p and q pulled 0.21 fF harder on xn than on xp, which gave
        # 2 mV of the slicer's offset
        draw::via1 $xs0 $yls2
        draw::via1 $xs2 $yls2
        draw::h metal2 $yls2 [expr {min($xr, $xs0)}] [expr {max($xr, $xs2)}]
        set xo [expr {abs($xs0 - $xc) < abs($xs2 - $xc) ? $xs0 : $xs2}]
        draw::via1 $xo $yup
        draw::v metal2 $xo $yup $yjog
        draw::via1 [strongarm::col $r 1] $yjog
        draw::h metal2 $yjog $xo [strongarm::col $r 1]
    }

    # vdd: each unit's free column up to the rail in m1, the other by an m2 jog to it
    set yvj [expr {$pt - 0.25}]
    foreach {name free} {R2 0 M6 0 R4 0 R3 2 M5 2 R1 2} {
        draw::v metal1 [strongarm::col $name $free] $pt $h 0.23
    }
    foreach {x1 x2 xs} [list [strongarm::col R2 2] [strongarm::col M6 0] {} \
                             [strongarm::col M6 2] [strongarm::col R4 2] [strongarm::col R4 0] \
                             [strongarm::col R3 0] [strongarm::col M5 0] [strongarm::col R3 2] \
                             [strongarm::col M5 2] [strongarm::col R1 0] {}] {
        draw::via1 $x1 $yvj
        draw::via1 $x2 $yvj
        foreach x $xs { draw::via1 $x $yvj }
        draw::h metal2 $yvj $x1 $x2
    }

    # ck to the resets: an m2 strap above the row takes the top contacts; the bottom ones come
    # up to it in m3. The ck line runs up the left edge in m3 from the tail's strap
    set ycs [expr {$pt + 0.745}]
    foreach r {R2 R4 R3 R1} {
        foreach g $strongarm::unit($r,gates) {
            lassign $g x yg s
            if {$s eq "top"} {
                draw::v metal1 $x $yg $ycs 0.23
                draw::via1 $x $ycs
            } else {
                # the end resets' bottom contacts land on an m3 line at each edge of the cell:
                # on the left the ck line itself, on the right a stub as long, so that the
                # nets of each pair see the same ck wiring
                strongarm::stack $x $yg
                if {$r eq "R1"} {
                    set xe [expr {$w - $xck}]
                    strongarm::m3 $xe $ygb $ycs
                    draw::via2 $xe $ycs
                    lappend xr2 $xe
                } elseif {$r ne "R2"} {
                    strongarm::m3 $x $yg $ycs
                    draw::via2 $x $ycs
                }
                lappend xr2 $x
            }
        }
    }
    draw::h metal2 $ycs $xck [tcl::mathfunc::max {*}$xr2]
    foreach r {R2 R4 R3 R1} {
        set xs [lmap g $strongarm::unit($r,gates) {lindex $g 0}]
        if {$r eq "R2"} { lappend xs $xck }
        if {$r eq "R1"} { lappend xs [expr {$w - $xck}] }
        draw::h metal2 $ycs [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.32
    }
    draw::via2 $xck $ycs
    strongarm::m3 $xck $ygb $ycs
    strongarm::pad $xck $y(ck)

    # --- ports
    draw::port inp metal3 $xport(inp) $y(inp)
    draw::port inn metal3 $xport(inn) $y(inn)
    draw::port thp metal3 $xport(thp) $y(thp)
    draw::port thn metal3 $xport(thn) $y(thn)
    draw::port ck  metal3 $xck       $y(ck)
    draw::port xp  metal3 $xpad(xp)  $yhigh
    draw::port xn  metal3 $xpad(xn)  $yhigh
    draw::port vdd metal1 $xc        $h
    draw::port vss metal1 $xc        0
    set ::draw::nwell(rx_sa_strongarm) [expr {$pb - 0.55}]
    set ::draw::size(rx_sa_strongarm) [list $w $h]
}
