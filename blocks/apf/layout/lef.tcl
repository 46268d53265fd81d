# LEF view of the apf layout (Magic batch), in build/layout/apf where `napto layout gds` left
# apf.mag:  APF_LEF=apf.lef magic -dnull -noconsole -rcfile $PDK_ROOT/.../sky130A.magicrc lef.tcl
#
# An abstract for placing the section as a block: its size (the layout's bounding box), each
# port as a pin on the layer and at the place of its label (-pinonly: the label's area on the
# met3 bus track at the cell's left edge), and everything else drawn as obstructions, shape by
# shape. (-hide, one blockage per layer, leaves a sliver of met3 at the end of each pin's track
# under neither pin nor obstruction.) The ports' direction and use are stated here; the .mag
# files are not saved.
load apf
select top cell
# direction and use of each port the layout labels (a port not named here keeps Magic's default)
set kinds {VDD {inout power} VSS {inout ground} IN {input signal} VC {input signal}
           OUT {output signal}}
for {set i [port first]} {$i >= 0 && $i <= [port last]} {incr i} {
    set name [port $i name]
    if {[dict exists $kinds $name]} {
        lassign [dict get $kinds $name] class use
        port $name class $class
        port $name use $use
    }
}
lef write $::env(APF_LEF) -pinonly
puts "APF_LEF_OK"
quit -noprompt
