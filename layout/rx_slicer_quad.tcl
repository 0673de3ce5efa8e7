####################################################################################################
# rx_slicer_quad.tcl      slicer quad, hand-placed from the kit's generators
####################################################################################################
set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here rx_sa_strongarm.tcl]
source [file join $here rx_sa_srlatch.tcl]
source [file join $here rx_sa_select.tcl]

namespace eval quad {
    array set inst {}
}

# place CELL as INST with its origin at (x, y); mirror turns it about its own y axis (its frame
# then spans x - width .. x), flip about its own x axis (y - height .. y)
proc quad::place {name cell x y {mirror 0} {flip 0}} {
    set where [list child 0 0 parent [format %.3f $x]um [format %.3f $y]um]
    set orient [lindex {{} h v 180} [expr {$mirror + 2 * $flip}]]
    getcell $cell {*}$orient {*}$where
    identify $name
    select clear
    set quad::inst($name) [list $cell $x $y $mirror $flip]
}

# {x y} of an instance's port in the quad
proc quad::at {name port} {
    lassign $quad::inst($name) cell ox oy mirror flip
    lassign $::draw::ports($cell,$port) x y
    return [list [expr {$mirror ? $ox - $x : $ox + $x}] [expr {$flip ? $oy - $y : $oy + $y}]]
}

# metal4 path through a list of points, each leg horizontal or vertical
proc quad::m4 {args} {
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        if {$y1 == $y2} {
            draw::h metal4 $y1 [expr {min($x1, $x2) - 0.19}] [expr {max($x1, $x2) + 0.19}] 0.38
        } elseif {$x1 == $x2} {
            draw::v metal4 $x1 [expr {min($y1, $y2) - 0.19}] [expr {max($y1, $y2) + 0.19}] 0.38
        } else {
            error "quad::m4: leg ($x1, $y1) -> ($x2, $y2) is not straight"
        }
    }
}

# metal3 line, as wide as the via pads
proc quad::m3 {x y1 y2} {
    draw::v metal3 $x [expr {min($y1, $y2) - 0.185}] [expr {max($y1, $y2) + 0.185}] 0.37
}

# via1 and via2 on an m1 rail, under an m3 strap
proc quad::railvia {x y} {
    draw::via1 $x $y
    draw::via2 $x $y
}

# m4 square over an m3 pad, large enough for m4's minimum area, to carry a port label
proc quad::stub {x y} {
    draw::via3 $x $y
    draw::rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc rx_slicer_quad {} {
    lassign $::draw::size(rx_sa_strongarm) wsa hsa
    lassign $::draw::size(rx_sa_srlatch)   wsr hsr
    lassign $::draw::size(rx_sa_select)    wsel hsel
    draw::begin rx_slicer_quad

    # --- floorplan
    # Three rows, the right half mirroring the left. Each SR latch sits above its StrongARM,
    # turned so that the two share the vdd rail, and the two select latches face each other
    # across the centre gap to keep the unrolled loop short. The quad's own wiring is metal4
    # over the cells and metal3 in the centre gap and at the supply straps.
    # centre gap 4 um: four m3 lines (d180, ck0, ck180, d0) at 0.8 um pitch; the clocks in the
    # middle, because they run beside the inner slicers (0.1 fF more of ck0 on xp than on xn
    # of the inner slicer, with ck0 1.2 um from it, gave it about 4 mV of offset)
    set gap   4.0
    # 1.2 um between the two slicers of a phase, which decide together: abutted, xp of one ran
    # beside xn of the other (0.34 fF after the jogs were moved up)
    set gsa   1.2
    set half  [expr {2 * $wsa + $gsa}]
    set xc    [expr {$half + $gap / 2}]
    set width [expr {2 * $half + $gap}]
    # the rows' rails sit 0.8 um apart, joined in m1: taps of two cells may not overlap in part
    set ysr   [expr {$hsa + 0.8 + $hsr}]
    set ysel  [expr {$ysr + 0.8}]
    set height [expr {$ysel + $hsel}]

    # each side: outer and inner StrongARM, outer and inner SR latch, select latch, and its nets
    set sides {
        0 {sa0 sa1 sr0 sr1 sel0 0 ck0 d0}
        1 {sa2 sa3 sr2 sr3 sel1 1 ck180 d180}
    }
    foreach {side names} $sides {
        lassign $names sao sai sro sri sel mirror
        set sgn [expr {$mirror ? -1 : 1}]
        set xg  [expr {$xc - $sgn * $gap / 2}]
        foreach {sa sr k} [list $sai $sri 0 $sao $sro 1] {
            # StrongARM, then its SR latch centred over it, turned about x so that vdd is shared
            set x0 [expr {$mirror ? $xg + $k * ($wsa + $gsa) : $xg - $wsa - $k * ($wsa + $gsa)}]
            quad::place $sa rx_sa_strongarm [expr {$mirror ? $x0 + $wsa : $x0}] 0 $mirror
            set xs [expr {$x0 + ($wsa - $wsr) / 2 + ($mirror ? $wsr : 0)}]
            quad::place $sr rx_sa_srlatch $xs $ysr $mirror 1
        }
        # select latch against the gap, on the SR latches' vss rail
        quad::place $sel rx_sa_select [expr {$mirror ? $xg + $wsel : $xg - $wsel}] $ysel $mirror
    }

    # --- rails: m1 across the rows and gaps, m3 straps at both ends
    set xl -1.6
    set xr [expr {$width + 1.6}]
    draw::h metal1 0 $xl $xr 0.48
    # one nwell along the shared vdd rail: the StrongARMs' and the SR latches' own wells would
    # leave notches between cells
    draw::rect nwell -0.4 $hsa [expr {$width + 0.4}] [expr {$ysr - 6.6}]
    foreach x [list [expr {$xc - $gap / 2 - $wsa - $gsa}] [expr {$xc + $gap / 2 + $wsa}]] {
        draw::rect nwell $x $::draw::nwell(rx_sa_strongarm) [expr {$x + $gsa}] $hsa
    }
    draw::rect metal1 $xl [expr {$hsa - 0.24}] $xr [expr {$hsa + 1.04}]
    draw::rect metal1 $xl [expr {$ysr - 0.24}] $xr [expr {$ysel + 0.24}]
    set yvs [expr {$ysel + [lindex $::draw::ports(rx_sa_select,vdd) 1]}]
    set yss [expr {$ysel + $hsel}]
    draw::h metal1 $yvs $xl $xr 0.48
    draw::h metal1 $yss [expr {$xc - $gap / 2 - $wsel}] [expr {$xc + $gap / 2 + $wsel}] 0.48
    foreach {xs xd} [list -1.4 -0.6 [expr {$width + 1.4}] [expr {$width + 0.6}]] {
        quad::railvia $xs 0
        quad::railvia $xs $ysr
        quad::m3 $xs 0 $ysr
        quad::railvia $xd $hsa
        quad::railvia $xd $yvs
        quad::m3 $xd $hsa $yvs
    }

    # --- data input: one m4 line each across the four slicers, both over the same span so that
    # the CTLE sees equal loads (inn's pads sit inward of inp's on the outer slicers)
    set xs {}
    foreach port {inp inn} {
        foreach sa {sa0 sa1 sa3 sa2} {
            lassign [quad::at $sa $port] x y
            draw::via3 $x $y
            lappend xs $x
        }
    }
    # Every m4 line over a StrongARM crosses it whole, so that it couples to p and q alike: a line
    # that stopped at a pad over one half gave that slicer several mV of offset (note layout-quad)
    set xa [expr {$xc - $gap / 2 - $half + 0.2}]
    set xb [expr {$xc + $gap / 2 + $half - 0.2}]
    foreach port {inp inn} {
        lassign [quad::at sa0 $port] x y
        quad::m4 $xa $y $xb $y
    }

    foreach {side names} $sides {
        lassign $names sao sai sro sri sel mirror ck d
        set sgn [expr {$mirror ? -1 : 1}]

        # --- thresholds: a labelled stub on each slicer's pads
        foreach sa [list $sao $sai] {
            foreach port {thp thn} {
                lassign [quad::at $sa $port] x y
                quad::stub $x $y
            }
        }

        # --- clock: one m4 line across both slicers of the phase, fed between them from an m3
        # line in the centre gap that also reaches the select latch
        lassign [quad::at $sao ck] xo yck
        lassign [quad::at $sai ck] xi yck
        draw::via3 $xo $yck
        draw::via3 $xi $yck
        set xg   [expr {$xc - $sgn * $gap / 2}]
        set xend [expr {$xg - $sgn * (2 * $wsa + $gsa - 0.2)}]
        quad::m4 $xend $yck [expr {$xg - $sgn * 0.2}] $yck
        set xmid [expr {$xg - $sgn * ($wsa + $gsa / 2)}]
        set xv   [expr {$xc - $sgn * 0.4}]
        set yfeed [expr {$yck - 1.5}]
        quad::m4 $xmid $yck $xmid $yfeed $xv $yfeed
        draw::via3 $xv $yfeed
        lassign [quad::at $sel ck] xs ys
        quad::m3 $xv $yfeed $ys
        draw::via3 $xv $ys
        draw::via3 $xs $ys
        quad::m4 $xv $ys $xs $ys
        lassign [quad::at $sel ckb] x y
        quad::stub $x $y

        # --- decisions: each slicer's xn and xp straight up to its SR latch's sb and rb, with
        # one jog in m4 just under the SR latch's pads. A jog low down ran xp of one slicer 0.8 um
        # from xn of its neighbour for 5 um (0.61 fF): at code 0 the two slicers of a phase, which
        # decide together, then held opposite decisions through +-6 mV (note layout-quad)
        foreach {sa sr} [list $sao $sro $sai $sri] {
            set track [expr {min([lindex [quad::at $sr sb] 1], [lindex [quad::at $sr rb] 1]) - 0.75}]
            foreach {from to} {xn sb xp rb} {
                lassign [quad::at $sa $from] x1 y1
                lassign [quad::at $sr $to] x2 y2
                draw::via3 $x1 $y1
                draw::via3 $x2 $y2
                quad::m4 $x1 $y1 $x1 $track $x2 $track $x2 $y2
            }
        }

        # --- SR latch outputs up to the select latch: qb's m3 line, then m4 up and across
        foreach {sr port} [list $sro apb $sri amb] {
            lassign [quad::at $sr qb] x1 y1
            set ytop [expr {$y1 + 1.2}]
            quad::m3 $x1 $y1 $ytop
            draw::via3 $x1 $ytop
            lassign [quad::at $sel $port] x2 y2
            draw::via3 $x2 $y2
            quad::m4 $x1 $ytop $x1 $y2 $x2 $y2
        }

        # --- unrolled loop: this side's d across into the gap, up the gap in m3 and across to
        # the other select latch's dprev; the two sides' runs into the gap sit 0.8 um apart
        lassign [quad::at $sel d] x1 y1
        set xv [expr {$xc + $sgn * 1.2}]
        set other [expr {$mirror ? "sel0" : "sel1"}]
        lassign [quad::at $other dprev] x2 y2
        set ylow [expr {$mirror ? $y1 + 0.8 : $y1}]
        draw::via3 $x1 $y1
        quad::m4 $x1 $y1 $x1 $ylow $xv $ylow
        draw::via3 $xv $ylow
        quad::m3 $xv $ylow $y2
        draw::via3 $xv $y2
        draw::via3 $x2 $y2
        quad::m4 $xv $y2 $x2 $y2

        # --- force inputs
        foreach port {fen fval} {
            lassign [quad::at $sel $port] x y
            quad::stub $x $y
        }
    }

    # --- ports, in the schematic's order, and the SR latches' decisions for the benches' probes
    lassign [quad::at sa0 inp] x y
    draw::port inp metal4 [expr {$x + 1}] $y
    lassign [quad::at sa0 inn] x y
    draw::port inn metal4 [expr {$x + 1}] $y
    foreach {sa th} {sa0 th0 sa1 th1 sa2 th2 sa3 th3} {
        foreach {port suffix} {thp p thn n} {
            lassign [quad::at $sa $port] x y
            draw::port $th$suffix metal4 $x $y
        }
    }
    foreach {sel ck ckb} {sel0 ck0 ck0b sel1 ck180 ck180b} {
        lassign [quad::at $sel ck] x y
        draw::port $ck metal4 $x $y
        lassign [quad::at $sel ckb] x y
        draw::port $ckb metal4 $x $y
    }
    foreach {sel fen fval} {sel0 f0en f0val sel1 f1en f1val} {
        lassign [quad::at $sel fen] x y
        draw::port $fen metal4 $x $y
        lassign [quad::at $sel fval] x y
        draw::port $fval metal4 $x $y
    }
    foreach {sel d} {sel0 d0 sel1 d180} {
        lassign [quad::at $sel d] x y
        draw::port $d metal4 $x $y
    }
    draw::port vdd metal3 -0.6 [expr {$hsa + 2}]
    draw::port vss metal3 -1.4 2

    foreach {sr a} {sr0 a0 sr1 a1 sr2 a2 sr3 a3} {
        lassign [quad::at $sr q] x y
        box [format %.3f [expr {$x - 0.05}]]um [format %.3f [expr {$y - 0.05}]]um \
            [format %.3f [expr {$x + 0.05}]]um [format %.3f [expr {$y + 0.05}]]um
        label $a c metal3
    }
    set ::draw::size(rx_slicer_quad) [list $width $height]
}

# --- run
if {[catch {
    rx_sa_strongarm
    rx_sa_srlatch
    rx_sa_select
    rx_slicer_quad
} err]} {
    puts stderr "rx_slicer_quad: $::errorInfo"
    exit 1
}
load rx_slicer_quad
select top cell
drc style drc(full)
drc check
drc catchup
lassign $::draw::size(rx_slicer_quad) w h
set count [drc list count total]
puts [format "rx_slicer_quad: %.2f x %.2f um, Magic DRC count %d" $w $h $count]

# each error with its first place in um (Magic lists internal units of 5 nm)
if {$count > 0} {
    foreach {why boxes} [drc listall why] {
        set first [lmap v [lindex $boxes 0] {expr {$v / 200.0}}]
        puts "rx_slicer_quad: DRC [llength $boxes] x $why, first at $first"
    }
}
gds write rx_slicer_quad.gds
quit -noprompt
