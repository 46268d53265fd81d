# Extract the apf layout for LVS (devices only) or PEX (R and C), in build/layout.
#   APF_EXTRACT=lvs  -> apf.lvs.spice
#   APF_EXTRACT=pex  -> apf.pex.spice (flattened copy, extresist, coupling C)
load apf
select top cell
set mode $::env(APF_EXTRACT)
if {$mode eq "lvs"} {
    extract path ext_lvs
    extract all
    ext2spice lvs
    ext2spice -p ext_lvs -o apf.lvs.spice
} else {
    flatten apf_flat
    load apf_flat
    select top cell
    extract path ext_pex
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim -p ext_pex
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0.01
    ext2spice extresist on
    ext2spice -p ext_pex -o apf.pex.spice apf_flat
}
puts "APF_EXTRACT_OK"
quit -noprompt
