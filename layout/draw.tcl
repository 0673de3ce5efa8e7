####################################################################################################
# draw.tcl                drawing helpers for the hand-placed layouts
####################################################################################################
namespace eval draw {}

# --- paint
proc draw::rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

proc draw::h {layer y x1 x2 {w 0.2}} {
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    draw::rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc draw::v {layer x y1 y2 {w 0.2}} {
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    draw::rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# m1 pad 0.32 (cut 0.15 enclosed 0.085 all round), m2 pad 0.32
proc draw::via1 {x y} {
    draw::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw::rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m2 pad 0.37 (cut 0.2 enclosed 0.085), m3 pad 0.37
proc draw::via2 {x y} {
    draw::rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    draw::rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    draw::rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

# m3 pad 0.38 (via3 0.32, m3 0.03 over it as its one-direction rule asks), m4 pad 0.38
proc draw::via3 {x y} {
    draw::rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    draw::rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    draw::rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# via2 with an m3 pad tall enough for m3's minimum area, as a port or a via3 landing
proc draw::pad3 {x y} {
    draw::via2 $x $y
    draw::rect metal3 [expr {$x - 0.185}] [expr {$y - 0.35}] [expr {$x + 0.185}] [expr {$y + 0.35}]
}

# --- devices
# Pins of a placed device, by use name: s (left column), d (right column) and g (gate contact),
# each {x y1 y2} for the columns and {x y} for the gate; s is the left column, rotated or not.
array set ::draw::pins {}

# A device is one finger of the kit's generator (nf 1, gate contact on top only), placed in um
# by the centre of its diffusion. rotate 1 turns it upside down, with the gate contact below.
proc draw::fet {name type w l cx cy {rotate 0}} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    # generator geometry for nf 1, topc 1, botc 0 (read from its output): the diffusion sits
    # dy below the instance centre, the gate contact's m1 centre gy beyond the diffusion's edge;
    # a via on the gate must sit 0.3 or more beyond that edge to clear the columns
    if {$type eq "n"} {
        set dev sky130::sky130_fd_pr__nfet_01v8
        set halfx [expr {$l / 2 + 0.29}]
        set y1 [expr {-$w / 2 - 0.285}]
        set y2 [expr {$w / 2 + 0.285}]
        set dy -0.155
        set gy 0.275
    } else {
        # p: standard Vt; ph: high Vt, the same geometry inside the generator's hvtp
        set dev [expr {$type eq "ph" ? "sky130::sky130_fd_pr__pfet_01v8_hvt" : "sky130::sky130_fd_pr__pfet_01v8"}]
        set halfx [expr {$l / 2 + 0.47}]
        set y1 [expr {-$w / 2 - 0.49}]
        set y2 [expr {$w / 2 + 0.32}]
        set dy -0.18
        set gy 0.32
    }
    # instance centre, so that the diffusion's centre lands on (cx, cy)
    set ox $cx
    set oy [expr {$rotate ? $cy + $dy : $cy - $dy}]
    set bx1 [expr {$ox - $halfx}]
    set by1 [expr {$rotate ? $oy - $y2 : $oy + $y1}]
    box [format %.3f $bx1]um [format %.3f $by1]um [format %.3f $bx1]um [format %.3f $by1]um
    magic::gencell $dev $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
    if {$rotate} {
        select cell $name
        upsidedown
        select clear
    }
    set cx [format %.3f $cx]
    set colx [expr {$l / 2 + 0.145}]
    set top [expr {$cy + $w / 2}]
    set bot [expr {$cy - $w / 2}]
    if {$rotate} {
        set ::draw::pins($name,s) [list [expr {$cx - $colx}] $bot $top]
        set ::draw::pins($name,d) [list [expr {$cx + $colx}] $bot $top]
        set ::draw::pins($name,g) [list $cx [expr {$bot - $gy}]]
    } else {
        set ::draw::pins($name,s) [list [expr {$cx - $colx}] $bot $top]
        set ::draw::pins($name,d) [list [expr {$cx + $colx}] $bot $top]
        set ::draw::pins($name,g) [list $cx [expr {$top + $gy}]]
    }
}

# x of a device's column (s or d), or {x y} of its gate contact
proc draw::pin {name which} {
    return $::draw::pins($name,$which)
}

# m1 from a column down (or up) to y, 0.23 wide as the column
proc draw::col {name which y} {
    lassign $::draw::pins($name,$which) x y1 y2
    if {$y < $y1} {
        draw::v metal1 $x $y $y1 0.23
    } elseif {$y > $y2} {
        draw::v metal1 $x $y2 $y 0.23
    }
    return $x
}

# via1 on a column at y (inside it, or after col has extended it there)
proc draw::colvia {name which y} {
    set x [draw::col $name $which $y]
    draw::via1 $x $y
    return $x
}

# gate: m1 from the contact out to y (away from the diffusion), then via1
proc draw::gatevia {name y} {
    lassign $::draw::pins($name,g) x gy
    draw::v metal1 $x $gy $y 0.29
    draw::via1 $x $y
    return $x
}

# --- taps and rails
# substrate (p) or well (n) tap strip with contacts, li and an m1 rail, centred on y
proc draw::tap {type x1 x2 y} {
    if {$type eq "p"} { set diff ptap; set cont ptapc } else { set diff ntap; set cont ntapc }
    draw::rect $diff   $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    draw::rect $cont   [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    draw::rect locali  $x1 [expr {$y - 0.125}] $x2 [expr {$y + 0.125}]
    draw::rect viali   [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    draw::rect metal1  $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# --- cells and ports
# a new cell; its ports are numbered in the order drawn and kept in ::draw::ports(CELL,NAME);
# each cell's drawing sets ::draw::size(CELL) to its pitch in the row, {width height}, and
# ::draw::nwell(CELL) to the bottom of its nwell where the level above must fill between copies
array set ::draw::ports {}
array set ::draw::size {}
array set ::draw::nwell {}
proc draw::begin {name} {
    load $name
    set ::draw::cell $name
    set ::draw::portnum 0
}

proc draw::port {name layer x y} {
    set ::draw::ports($::draw::cell,$name) [list $x $y $layer]
    box [format %.3f [expr {$x - 0.05}]]um [format %.3f [expr {$y - 0.05}]]um \
        [format %.3f [expr {$x + 0.05}]]um [format %.3f [expr {$y + 0.05}]]um
    label $name c $layer
    magic::port make [incr ::draw::portnum]
}
