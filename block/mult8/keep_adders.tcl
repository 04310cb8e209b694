# ============================================================================
# keep_adders.tcl    Keep the library's adders out of timing repair
# ============================================================================

# The supplies are connected before the flag is set, since the power grid
# skips the supply pins of a cell that is already dont_touch
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set kept 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match "vc_*" [[$inst getMaster] getName]]} {
        set_dont_touch [$inst getName]
        incr kept
    }
}
puts "keep_adders: $kept adder instances set dont_touch"
