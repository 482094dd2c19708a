# Sign-off figures of the routed block, from 6_final.odb in a session of its own
set results $::env(FLOW_RESULTS)
set libs $::env(PLATFORM_DIR)/lib

# DESIGN
define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
source $::env(ALBITE_SDC)
read_spef $results/6_final.spef

# TIMING
puts "== check_setup"
check_setup -verbose
puts "== end check_setup"
foreach corner {slow fast} {
    puts [format "setup_slack %s %.4f" $corner [sta::worst_slack -max -scene $corner]]
    puts [format "hold_slack %s %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format end -group_path_count 3
    report_checks -path_delay min -scenes $corner -format end -group_path_count 3
}

# ROUTING
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets $unrouted"
puts "antenna_violations [check_antennas]"

# CELLS
set logic 0
set fill 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] isFiller]} { incr fill } else { incr logic }
}
puts "cells $logic"
puts "fill_cells $fill"

# SWITCH DRIVERS
foreach bterm [$block getBTerms] {
    if {[$bterm getIoType] ne "OUTPUT"} continue
    set drivers {}
    foreach iterm [[$bterm getNet] getITerms] {
        if {[$iterm isOutputSignal]} {
            lappend drivers "[[[$iterm getInst] getMaster] getName] [[$iterm getInst] getName]"
        }
    }
    if {[llength $drivers] != 1} {
        puts "driver [$bterm getName] none multiple"
    } else {
        puts "driver [$bterm getName] [lindex $drivers 0]"
    }
}
