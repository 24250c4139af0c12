# standard cells and core area of the routed design
read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] != "CORE"} {
        continue
    }
    if {[regexp {^(FILLER|DECAP|TAPCELL)} [$master getName]]} {
        continue
    }
    incr cells
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts "cells $cells"
puts "core_area_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}]"
