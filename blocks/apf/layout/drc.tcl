# Magic full DRC of the apf layout: prints the cell it checks ("DRC_CELL" and its bounding box
# in um, which must be the drawn layout's), "DRC <count> <rule>" per rule and a total.
# Run in build/layout (where `make gds` left apf.mag).
load apf
select top cell
puts "DRC_CELL [lmap v [box values] {format %.3f [expr {$v * 0.005}]}]"
expand
drc euclidean on
drc style drc(full)
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    puts "DRC $n $why"
    foreach b [lrange $boxes 0 2] { puts "   at [lmap v $b {format %.3f [expr {$v * 0.005}]}]" }
}
puts "DRC_TOTAL $total"
quit -noprompt
