# Drawing procedures for the apf layout (Magic Tcl, sky130A tech).
# All coordinates in microns; every value is snapped to the 5 nm grid.

proc s {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [s $x1]um [s $y1]um [s $x2]um [s $y2]um
    paint $layer
}

# square pad of half-size h centred on (x, y)
proc pad {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

proc via1 {x y} { pad metal1 $x $y 0.16; pad metal2 $x $y 0.16; pad via1 $x $y 0.13 }
proc via2 {x y} { pad metal2 $x $y 0.2;  pad metal3 $x $y 0.2;  pad via2 $x $y 0.14 }
proc via3 {x y} { pad metal3 $x $y 0.25; pad metal4 $x $y 0.22; pad via3 $x $y 0.16 }

# place a kit generator cell with its origin at (x, y)
proc gen {name device params x y} {
    box [s $x]um [s $y]um [s $x]um [s $y]um
    set inst [magic::gencell_create $device sky130 $params]
    select cell $inst
    identify $name
    # the generator puts the cell's lower-left corner at the box; its origin is
    # the centre of its bounding box: move that to (x, y)
    lassign [box values] bx1 by1 bx2 by2
    set w [expr {($bx2 - $bx1) * 0.005}]
    set h [expr {($by2 - $by1) * 0.005}]
    move to [s [expr {$x - $w / 2.0}]]um [s [expr {$y - $h / 2.0}]]um
    select clear
    return $name
}

# ------------------------------------------------------------------ MOSFET
# A multi-finger nfet with its own wiring:
#   even source/drain strips = "A", odd = "B"; met2 bars at alternating heights
#   carry A to a met2 trunk on side `aside` and B to a trunk on the other side;
#   gate met1 bars above and below join at a met1 vertical on side `gside`
#   (gside "B": a diode-connected device, the bars land on the B strips inside
#   the ring and no gate wire leaves it);
#   the guard ring gets metal on `rside` (top: tied to the A trunk; all: on both
#   long sides, tied to the A trunk at mid-height (the generator's contacts clash
#   at the corners when all four sides get them); bottom: left for the caller,
#   returned as ring_x/ring_y).
# Returns a dict of the connection points.
proc fet {name device wf l nf xc yc aside gside rside} {
    if {[string match *nvt* $device]} {
        set ring_gap 0.44; set ring_yin 0.88
    } else {
        set ring_gap 0.34; set ring_yin 0.70
    }
    set pitch [expr {$l + 0.29}]
    set params [dict create w $wf l $l nf $nf guard 1 topc 1 botc 1 full_metal 1 \
                    viagl [expr {$rside eq "all" ? 100 : 0}] viagr [expr {$rside eq "all" ? 100 : 0}] \
                    viagt [expr {$rside eq "top" ? 100 : 0}] \
                    viagb [expr {$rside eq "bottom" ? 100 : 0}]]
    gen $name $device $params $xc $yc

    set half [expr {$nf * $pitch / 2.0 + 0.145 + $ring_gap + 0.17}]
    set ring_yc [expr {$wf / 2.0 + $ring_yin + 0.085}]
    set sa [expr {$aside eq "left" ? -1 : 1}]
    set xA [expr {$xc + $sa * ($half + 1.0)}]
    set xB [expr {$xc - $sa * ($half + 1.0)}]
    if {$gside eq "B"} {
        set xg $xc
    } elseif {$gside eq $aside} {
        set xg [expr {$xA + $sa * 1.3}]
    } else {
        set xg [expr {$xB - $sa * 1.3}]
    }

    # source/drain bars
    set nrow [expr {max(2, int($wf / 6.0))}]
    set ylo 1e9; set yhi -1e9
    for {set k 0} {$k < $nrow} {incr k} {
        set y [expr {$yc - $wf / 2.0 + ($k + 0.5) * $wf / $nrow}]
        set ylo [expr {min($ylo, $y)}]; set yhi [expr {max($yhi, $y)}]
        set side [expr {$k % 2 == 0 ? "A" : "B"}]
        set xt [expr {$side eq "A" ? $xA : $xB}]
        set xs {}
        for {set j [expr {$side eq "A" ? 0 : 1}]} {$j <= $nf} {incr j 2} {
            set x [expr {$xc + ($j - $nf / 2.0) * $pitch}]
            via1 $x $y
            lappend xs $x
        }
        lappend xs $xt
        rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.2}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.2}]
    }
    # trunks run down past the device's bottom edge, where the bus drops start
    set ytop [expr {$yhi + 0.2}]
    if {$rside eq "top"} { set ytop [expr {$yc + $ring_yc + 0.16}] }
    set ybot [expr {$yc - $wf / 2.0 - 0.6}]
    rect metal2 [expr {$xA - 0.4}] $ybot [expr {$xA + 0.4}] $ytop
    rect metal2 [expr {$xB - 0.4}] $ybot [expr {$xB + 0.4}] [expr {$yhi + 0.2}]

    # gates
    set gx0 [expr {$xc - ($nf - 1) / 2.0 * $pitch - 0.155}]
    set gx1 [expr {$xc + ($nf - 1) / 2.0 * $pitch + 0.155}]
    set gy {}
    foreach sg {-1 1} {
        set y [expr {$yc + $sg * ($wf / 2.0 + 0.275)}]
        lappend gy $y
        rect metal1 [expr {min($gx0, $xg)}] [expr {$y - 0.115}] [expr {max($gx1, $xg)}] [expr {$y + 0.115}]
        if {$gside eq "B"} {
            for {set j 1} {$j <= $nf} {incr j 2} {
                set x [expr {$xc + ($j - $nf / 2.0) * $pitch}]
                rect metal1 [expr {$x - 0.115}] [expr {$yc + $sg * ($wf / 2.0 - 0.2)}] [expr {$x + 0.115}] $y
            }
        }
    }
    if {$gside ne "B"} {
        rect metal1 [expr {$xg - 0.2}] [expr {[lindex $gy 0] - 0.115}] [expr {$xg + 0.2}] [expr {[lindex $gy 1] + 0.115}]
    }

    # guard ring metal
    set ring_x $xc; set ring_y [expr {$yc - $ring_yc}]
    if {$rside eq "all"} {
        rect metal1 [expr {$xc + $sa * ($half - 0.2)}] [expr {$yc - 0.2}] $xA [expr {$yc + 0.2}]
        via1 $xA $yc
    } elseif {$rside eq "top"} {
        set y [expr {$yc + $ring_yc}]
        rect metal1 [expr {$xc + $sa * ($half - 0.2)}] [expr {$y - 0.115}] $xA [expr {$y + 0.115}]
        via1 $xA $y
    } else {
        via1 $ring_x $ring_y
    }
    set xs [list $xA $xB $xg [expr {$xc - $half}] [expr {$xc + $half}]]
    return [dict create xA $xA xB $xB xg $xg gate_y $gy bar_lo $ybot \
                ring_half $half ring_x $ring_x ring_y $ring_y \
                rx1 [expr {$xc - $half}] ry1 [expr {$yc - $wf / 2.0 - $ring_yin - 0.17}] \
                rx2 [expr {$xc + $half}] ry2 [expr {$yc + $wf / 2.0 + $ring_yin + 0.17}] \
                x1 [expr {min($xA, $xB, $xg) - 0.4}] x2 [expr {max($xA, $xB, $xg) + 0.4}]]
}

# ------------------------------------------------------------------ deep n-well
# Isolated p-well around the ring box (x1 y1 x2 y2): the hole of an n-well ring
# lies `margin` outside the box; the DNW reaches 1.5 um under the ring, the ring
# overhangs the DNW by 0.4 um, and an n-tap ring with metal1 runs in it.
proc deep_nwell {x1 y1 x2 y2 margin} {
    set hx1 [expr {$x1 - $margin}]; set hy1 [expr {$y1 - $margin}]
    set hx2 [expr {$x2 + $margin}]; set hy2 [expr {$y2 + $margin}]
    set d 1.5
    rect dnwell [expr {$hx1 - $d}] [expr {$hy1 - $d}] [expr {$hx2 + $d}] [expr {$hy2 + $d}]
    set o [expr {$d + 0.4}]
    rect nwell [expr {$hx1 - $o}] [expr {$hy1 - $o}] $hx1 [expr {$hy2 + $o}]
    rect nwell $hx2 [expr {$hy1 - $o}] [expr {$hx2 + $o}] [expr {$hy2 + $o}]
    rect nwell [expr {$hx1 - $o}] [expr {$hy1 - $o}] [expr {$hx2 + $o}] $hy1
    rect nwell [expr {$hx1 - $o}] $hy2 [expr {$hx2 + $o}] [expr {$hy2 + $o}]
    # tap ring centred 0.75 um outside the hole
    set c 0.75
    foreach {layer h} {nsubdiff 0.4 locali 0.165 metal1 0.175} {
        ring_rect $layer [expr {$hx1 - $c}] [expr {$hy1 - $c}] [expr {$hx2 + $c}] [expr {$hy2 + $c}] $h
    }
    foreach {layer h} {nsubdiffcont 0.085 mcon 0.085} {
        ring_rect $layer [expr {$hx1 - $c}] [expr {$hy1 - $c}] [expr {$hx2 + $c}] [expr {$hy2 + $c}] $h
    }
    set pw_area [expr {($hx2 - $hx1) * ($hy2 - $hy1)}]
    set pw_perim [expr {2 * ($hx2 - $hx1 + $hy2 - $hy1)}]
    return [dict create ring_xl [expr {$hx1 - $c}] ring_xr [expr {$hx2 + $c}] \
                pw_area $pw_area pw_perim $pw_perim \
                x1 [expr {$hx1 - $o}] x2 [expr {$hx2 + $o}] y1 [expr {$hy1 - $o}] y2 [expr {$hy2 + $o}]]
}

# a closed ring of half-width h along the rectangle (x1 y1 x2 y2)
proc ring_rect {layer x1 y1 x2 y2 h} {
    rect $layer [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x1+$h}] [expr {$y2+$h}]
    rect $layer [expr {$x2-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
    rect $layer [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y1+$h}]
    rect $layer [expr {$x1-$h}] [expr {$y2-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
}

# ------------------------------------------------------------------ MiM
# Square MiM cell of side cw centred near (xc, yc).  Bottom plate (met3) leaves
# through a met3 tab below; top plate (met4) through a met4 tab to the left,
# down by via3/via2.  Returns the two drop points.
proc mim {name cw xc yc} {
    gen $name sky130_fd_pr__cap_mim_m3_1 [dict create w $cw l $cw] $xc $yc
    set cx1 [expr {$xc - $cw / 2.0 - 0.73}]
    set by  [expr {$yc - $cw / 2.0 - 0.2}]
    rect metal3 [expr {$xc - 1.0}] [expr {$by - 2.2}] [expr {$xc + 1.0}] [expr {$by + 0.1}]
    via2 $xc [expr {$by - 1.9}]
    set tx [expr {$cx1 - 2.6}]
    rect metal4 [expr {$tx - 0.3}] [expr {$yc - 1.0}] [expr {$cx1 + 1.5}] [expr {$yc + 1.0}]
    via3 $tx $yc
    via2 $tx $yc
    return [dict create bot_x $xc bot_y [expr {$by - 1.9}] top_x $tx top_y $yc \
                x1 [expr {$tx - 0.5}] x2 [expr {$xc + $cw / 2.0 + 0.93}]]
}

# ------------------------------------------------------------------ resistor array
# n1 R1 units and n2 R2 units of res_high_po_1p41 (length ru), interleaved with
# the R2 units spread evenly, one dummy at each end (its ends strapped together
# and to the guard ring).  Series links run in met3 lanes above and below the
# array, met2 drops to the unit ends.  Both chains enter and leave at the top;
# the top edge of the drawing (lanes included) is ytop.
# Returns exits: a list of {net x y} for the bus.
proc res_array {name ru n1 n2 xc ytop} {
    set pitch 1.89
    set na [expr {$n1 + $n2}]
    set N [expr {$na + 2}]
    set r2pos {}
    for {set k 0} {$k < $n2} {incr k} {
        lappend r2pos [expr {int(round(($k + 0.5) * double($na) / $n2 - 0.5)) + 1}]
    }
    set c1 {}; set c2 {}
    for {set i 1} {$i <= $na} {incr i} {
        if {[lsearch -exact $r2pos $i] >= 0} { lappend c2 $i } else { lappend c1 $i }
    }
    # links and exits of both chains: {side net/"" i_a i_b}
    set links {}; set exits {}
    foreach chain [list $c1 $c2] net0 {IN X} {
        set n [llength $chain]
        lappend exits [list T $net0 [lindex $chain 0]]
        set side T
        for {set k 0} {$k < $n - 1} {incr k} {
            set side [expr {$side eq "T" ? "B" : "T"}]
            lappend links [list $side [lindex $chain $k] [lindex $chain [expr {$k + 1}]]]
        }
        set side [expr {$side eq "T" ? "B" : "T"}]
        if {$n == 1} { set side B }
        if {$side ne "T"} {
            puts stderr "apf.tcl: an odd unit count ends a chain at the bottom; use even R1 and R2 counts"
            exit 2
        }
        lappend exits [list T OUT [lindex $chain end]]
    }
    lappend exits [list T VSS 0]
    # the two OUT ends are joined by a top link as well
    set outs {}
    foreach e $exits { if {[lindex $e 1] eq "OUT"} { lappend outs [lindex $e 2] } }
    lappend links [list T {*}[lsort -integer $outs]]
    set exits [lrange $exits 0 end]
    # lanes: greedy interval colouring per side
    set lanes [dict create T {} B {}]
    set lane_of {}
    foreach side {T B} {
        set ends {}
        foreach lk [lsort -integer -index 1 [lsearch -all -inline -index 0 $links $side]] {
            lassign $lk sd a b
            set placed 0
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] < $a} { lset ends $k $b; set placed 1; break }
            }
            if {!$placed} { lappend ends $b; set k [expr {[llength $ends] - 1}] }
            lappend lane_of [list $sd $a $b $k]
        }
        dict set lanes $side [llength $ends]
    }
    set ring_y [expr {$ru / 2.0 + 2.56 + 0.17}]
    set yc [expr {$ytop - 0.2 - [dict get $lanes T] * 0.9 - 0.6 - $ring_y}]

    gen $name sky130_fd_pr__res_high_po_1p41 [dict create l $ru nx $N snake 0 guard 1 \
        viagl 100 viagr 100 viagt 0 viagb 0] $xc $yc
    set x0 [expr {$xc - ($N - 1) / 2.0 * $pitch}]
    set padT [expr {$yc + $ru / 2.0 + 1.0}]
    set padB [expr {$yc - $ru / 2.0 - 1.0}]
    # dummies: ends strapped, tied to the ring metal
    set rx [expr {($N - 1) / 2.0 * $pitch + 1.185 + 0.085}]
    foreach i [list 0 [expr {$N - 1}]] {
        set x [expr {$x0 + $i * $pitch}]
        rect metal1 [expr {$x - 0.25}] $padB [expr {$x + 0.25}] $padT
        set xr [expr {$i == 0 ? $xc - $rx : $xc + $rx}]
        rect metal1 $xr [expr {$yc - 0.2}] $x [expr {$yc + 0.2}]
    }
    # links
    foreach lk $lane_of {
        lassign $lk side a b k
        if {$side eq "T"} {
            set py $padT; set ly [expr {$yc + $ring_y + 0.6 + $k * 0.9}]
        } else {
            set py $padB; set ly [expr {$yc - $ring_y - 0.6 - $k * 0.9}]
        }
        foreach i [list $a $b] {
            set x [expr {$x0 + $i * $pitch}]
            via1 $x $py
            rect metal2 [expr {$x - 0.2}] [expr {min($py, $ly)}] [expr {$x + 0.2}] [expr {max($py, $ly)}]
            via2 $x $ly
        }
        rect metal3 [expr {$x0 + $a * $pitch}] [expr {$ly - 0.2}] [expr {$x0 + $b * $pitch}] [expr {$ly + 0.2}]
    }
    # exits (OUT once is enough: the two ends are linked)
    set pins {}; set seen {}
    foreach e $exits {
        lassign $e side net i
        if {[lsearch -exact $seen $net] >= 0} { continue }
        lappend seen $net
        set x [expr {$x0 + $i * $pitch}]
        if {[lsearch -exact $outs $i] < 0 || $net ne "OUT"} { via1 $x $padT }
        lappend pins [list $net $x $padT]
    }
    return [dict create exits $pins yc $yc x0 $x0 pitch $pitch padT $padT padB $padB \
                x1 [expr {$xc - $rx - 0.5}] x2 [expr {$xc + $rx + 0.5}] \
                y1 [expr {$yc - $ring_y - 0.6 - [dict get $lanes B] * 0.9}] r2 $r2pos]
}

# ------------------------------------------------------------------ bus
# pins: {net x y}; tracks: net -> y of its met3 track; xl: left end of the tracks of
# the nets in `ports` (their pins sit there); an internal net's track spans only its
# own drops (it is a sensitive node: no more capacitance than it needs).
# Each pin drops in met2 to its track.  Drops of different nets must not meet.
proc bus {pins tracks xl ports} {
    set drops {}
    foreach p $pins {
        lassign $p net x y
        set ty [dict get $tracks $net]
        foreach d $drops {
            lassign $d n2 x2 ya yb
            if {$n2 ne $net && abs($x2 - $x) < 0.8 && \
                    max($ya, $yb) > min($y, $ty) - 0.3 && min($ya, $yb) < max($y, $ty) + 0.3} {
                puts stderr "apf.tcl: drops of $net (x=$x) and $n2 (x=$x2) collide"
                exit 3
            }
        }
        lappend drops [list $net $x $y $ty]
        rect metal2 [expr {$x - 0.2}] [expr {min($y, $ty)}] [expr {$x + 0.2}] [expr {max($y, $ty)}]
        via2 $x $ty
    }
    dict for {net ty} $tracks {
        set xs {}
        if {$net in $ports} { lappend xs $xl }
        foreach d $drops { if {[lindex $d 0] eq $net} { lappend xs [lindex $d 1] } }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.25}]
    }
}

# a label on the met3 track at its left end; a port with the index given (its place in the
# cell's interface, from 1), or an internal net's name (index 0)
proc pin {net x y index} {
    box [s $x]um [s [expr {$y - 0.25}]]um [s [expr {$x + 0.5}]]um [s [expr {$y + 0.25}]]um
    label $net c metal3
    if {$index > 0} { port make $index }
}

# erase one layer inside a window (planted layout faults)
proc clear {layer x1 y1 x2 y2} {
    box [s $x1]um [s $y1]um [s $x2]um [s $y2]um
    erase $layer
}
