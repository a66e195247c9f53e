# ----------------------------------------------------------------------------
# extract.tcl  Routed parasitics and area of the controller
# ----------------------------------------------------------------------------
read_db $::env(EXTRACT_ODB)

# ---- parasitics ------------------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(EXTRACT_RULES)
write_spef $::env(EXTRACT_SPEF)

# ---- area ------------------------------------------------------------------
set block   [ord::get_db_block]
set micron  [$block getDbUnitsPerMicron]
set core    [$block getCoreArea]
set die     [$block getDieArea]
set cells   0
set flops   0
set fill    0
set area    0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set size   [expr {double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
    if {[$master getType] eq "CORE_SPACER" || [$master isFiller]} {
        incr fill
    } else {
        incr cells
        set area [expr {$area + $size}]
        if {[string match "sg13g2_*df*" [$master getName]]} {
            incr flops
        }
    }
}

puts "==== area"
puts [format "core_area_um2 %.1f" [expr {double([$core dx]) * [$core dy] / ($micron * $micron)}]]
puts [format "die_area_um2 %.1f"  [expr {double([$die dx]) * [$die dy] / ($micron * $micron)}]]
puts [format "cells %d" $cells]
puts [format "flip_flops %d" $flops]
puts [format "fill_cells %d" $fill]
puts [format "cell_area_um2 %.1f" $area]
puts "==== end"
