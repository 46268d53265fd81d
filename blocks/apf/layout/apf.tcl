# apf layout: the all-pass section drawn from its netlist's sizes.
#
# Run by `make gds` (Magic batch):
#   APF_PARAMS=blocks/apf/apf_params.spice APF_NETLIST=blocks/apf/apf.spice \
#   APF_PORTS="VDD VSS IN VC OUT" \
#   APF_OUT=build/layout/apf magic -dnull -noconsole -rcfile $PDK_ROOT/.../sky130A.magicrc apf.tcl
#
# Sizes come from apf_params.spice (the one source the schematic also reads);
# the resistor unit counts come from the netlist (XR1_*, XR2_*).  Devices are
# Magic's sky130 generators; every wire, tap ring, deep n-well and pin is drawn here.
#
# Floor plan (x right, y up):
#   row 1: M1 (isolated p-well in deep n-well) | M2 | M3 (native VCR) | C1 (MiM)
#   bus:   one met3 track per net, met2 drops from the pins above and below
#   row 2: R1/R2 unit array: dummy, 24 R1 and 4 R2 interleaved, dummy
#          with a met3/met2 channel above and below for the series links.

source [file join [file dirname [info script]] geometry.tcl]

# ---------------------------------------------------------------- inputs
proc read_params {path} {
    set p [dict create]
    set f [open $path]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)} $line -> k v]} {
            dict set p $k $v
        }
    }
    close $f
    return $p
}
proc count_units {path prefix} {
    set n 0
    set f [open $path]
    foreach line [split [read $f] "\n"] {
        if {[regexp "^X${prefix}_\\d+\\s" $line]} { incr n }
    }
    close $f
    return $n
}

set P [read_params $::env(APF_PARAMS)]
set n1 [count_units $::env(APF_NETLIST) R1]
set n2 [count_units $::env(APF_NETLIST) R2]
set nd [count_units $::env(APF_NETLIST) RD]
if {$n1 < 1 || $n2 < 1 || $nd != 2} {
    puts stderr "apf.tcl: netlist must hold XR1_*, XR2_* units and two XRD_* dummies"
    exit 2
}
set wb  [dict get $P apf_wb]
set lb  [dict get $P apf_lb]
set nfb [expr {int([dict get $P apf_nfb])}]
set wr  [dict get $P apf_wr]
set lr  [dict get $P apf_lr]
set cw  [dict get $P apf_cw]
set ru  [dict get $P apf_ru]
set wf  [expr {$wb / $nfb}]

# ---------------------------------------------------------------- row 1
box 0 0 0 0
load apf
select top cell
edit

# M1: VDD VDD X X, in an isolated p-well (bulk = source = X).
# A (even strips) = source X, trunk right; B = drain VDD, trunk left; the gates
# land on the drain strips inside the ring; the p-well ring has metal all round
# (the body must follow X at high frequency: the well is resistive and the
# p-well / deep n-well junction loads it).
set m1 [fet M1 sky130_fd_pr__nfet_01v8_lvt $wf $lb $nfb 0 0 right B all]
set dn [deep_nwell [dict get $m1 rx1] [dict get $m1 ry1] [dict get $m1 rx2] [dict get $m1 ry2] 0.8]
# VDD: the B trunk lands on the n-well ring's metal at the ring's left side
via1 [dict get $dn ring_xl] 0
rect metal2 [dict get $dn ring_xl] -0.2 [dict get $m1 xB] 0.2

# M2: X Y VSS VSS.  B = drain X, trunk left; A = source VSS, trunk right; gate right.
set x2 [expr {[dict get $dn x2] + 3.0 + [dict get $m1 ring_half]}]
set m2 [fet M2 sky130_fd_pr__nfet_01v8_lvt $wf $lb $nfb $x2 0 right right top]
# X: M1's source trunk and M2's drain trunk joined by a met2 plate
rect metal2 [expr {[dict get $m1 xA] - 0.4}] [expr {-$wf/2.0 + 1.0}] \
            [expr {[dict get $m2 xB] + 0.4}] [expr {$wf/2.0 - 1.0}]

# M3: Y VC X VSS, native VCR.  A = source X left, B = drain Y right, gate right,
# ring (VSS) metal at the bottom.
set x3 [expr {[dict get $m2 xg] + 3.5 + 2.5}]
set y3 [expr {$wf/2.0 - 4.0}]
set m3 [fet M3 sky130_fd_pr__nfet_03v3_nvt $wr $lr 1 $x3 $y3 left right bottom]

# C1: top plate (met4) = Y, bottom plate (met3) = IN.
set xc [expr {$x3 + 7.0 + $cw / 2.0 + 4.0}]
set yc [expr {$wf/2.0 - $cw/2.0 - 1.0}]
set c1 [mim C1 $cw $xc $yc]

# ---------------------------------------------------------------- row 2
set ybus_top [expr {-$wf/2.0 - 4.0}]
set nets {VDD VSS IN OUT VC X Y}
set tracks [dict create]
set i 0
foreach n $nets {
    dict set tracks $n [expr {$ybus_top - $i * 0.9}]
    incr i
}
set ybus_bot [expr {$ybus_top - ([llength $nets] - 1) * 0.9}]

set xr [expr {[dict get $dn x1] + 1.89 * ($n1 + $n2 + 2) / 2.0 + 2.0}]
set r [res_array R $ru $n1 $n2 $xr [expr {$ybus_bot - 0.6}]]

# ---------------------------------------------------------------- bus
# a pin is {net x y}: a met2 drop from (x, y) to the net's track
set xl [expr {[dict get $dn x1] - 1.0}]
set pins {}
lappend pins [list VDD [dict get $m1 xB] [dict get $m1 bar_lo]]
lappend pins [list X   [dict get $m2 xB] [dict get $m2 bar_lo]]
lappend pins [list VSS [dict get $m2 xA] [dict get $m2 bar_lo]]
# M2 gate vertical (met1) drops through a via1
set g2 [dict get $m2 xg]
set yg2 [expr {[lindex [dict get $m2 gate_y] 0]}]
via1 $g2 $yg2
lappend pins [list Y $g2 $yg2]
# M3
lappend pins [list X  [dict get $m3 xA] [dict get $m3 bar_lo]]
lappend pins [list Y  [dict get $m3 xB] [dict get $m3 bar_lo]]
set g3 [dict get $m3 xg]
set yg3 [lindex [dict get $m3 gate_y] 0]
via1 $g3 $yg3
lappend pins [list VC $g3 $yg3]
lappend pins [list VSS [dict get $m3 ring_x] [dict get $m3 ring_y]]
# C1
lappend pins [list IN [dict get $c1 bot_x] [dict get $c1 bot_y]]
lappend pins [list Y  [dict get $c1 top_x] [dict get $c1 top_y]]
# resistor array exits
foreach e [dict get $r exits] { lappend pins $e }

# the cell's ports in the order of its interface (APF_PORTS: the schematic's `.subckt apf` line,
# which benches, the oscillator and the Verilog-A view connect by position): port index k+1 for
# the k-th, so the extracted subcircuit lists them in that order
set ports $::env(APF_PORTS)
if {[lsort $ports] ne [lsort {VDD VSS IN VC OUT}]} {
    puts stderr "apf.tcl: APF_PORTS must name VDD VSS IN VC OUT (got $ports)"
    exit 2
}
bus $pins $tracks $xl $ports

# ---------------------------------------------------------------- pins
set k 0
foreach n $ports {
    pin $n $xl [dict get $tracks $n] [incr k]
}
# internal nets named for the benches' probes (not ports), on their first drop
foreach p $pins {
    lassign $p n x y
    if {$n in {X Y} && ![info exists named($n)]} {
        set named($n) 1
        pin $n [expr {$x - 0.25}] [dict get $tracks $n] 0
    }
}

select top cell
# a planted layout fault (napto faults): Tcl drawn over the finished layout
if {[info exists ::env(APF_FAULT)] && $::env(APF_FAULT) ne ""} {
    source $::env(APF_FAULT)
}
select top cell

# facts for the extraction post-processing: bounding box and the isolated
# p-well (M1's bulk, X) over the deep n-well (VDD): its area and perimeter
lassign [box values] bx1 by1 bx2 by2
puts [format "APF_BBOX %.3f %.3f %.3f %.3f" [expr {$bx1 * 0.005}] [expr {$by1 * 0.005}] \
          [expr {$bx2 * 0.005}] [expr {$by2 * 0.005}]]
puts [format "APF_PWELL %.3f %.3f" [dict get $dn pw_area] [dict get $dn pw_perim]]
writeall force
gds write $::env(APF_OUT).gds
puts "APF_LAYOUT_OK"
quit -noprompt
