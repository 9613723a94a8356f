# OpenROAD on the routed zs_block: print die and core size and the count of every master.
# env: ZS_RESULTS
read_db $::env(ZS_RESULTS)/6_final.odb
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die  [$block getDieArea]
set core [$block getCoreArea]
proc um2 {r dbu} { expr {double([$r dx]) * [$r dy] / $dbu / $dbu} }
puts [format "ZS-AREA die %.3f %.3f core %.3f %.3f" \
    [expr {double([$die dx])/$dbu}] [expr {double([$die dy])/$dbu}] \
    [expr {double([$core dx])/$dbu}] [expr {double([$core dy])/$dbu}]]
set counts [dict create]
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    dict incr counts [$m getName]
    dict set areas [$m getName] $a
}
foreach name [lsort [dict keys $counts]] {
    puts [format "ZS-CELL %s %d %.4f" $name [dict get $counts $name] [dict get $areas $name]]
}
