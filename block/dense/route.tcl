# ============================================================================
# route.tcl    OpenROAD route of the dense block at one phase
# ============================================================================
# Run by `python -m vela_carry.block.route` in a run folder of its own, with its
# inputs in the environment as the ORFS scripts take theirs.

foreach name {PLATFORM_DIR TECH_LEF SC_LEF BLOCK_LEFS NETLIST DESIGN_NAME DIE_AREA CORE_AREA
              PLACE_SITE PLACEMENT MIN_ROUTING_LAYER MAX_ROUTING_LAYER DETAILED_ROUTE_END_ITERATION} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "dense: environment variable $name is not set"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

# The kit's cell LEF defines CoreSite, so it is read before the library's
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
foreach lef $::env(BLOCK_LEFS) {
    read_lef $lef
}
read_verilog $::env(NETLIST)
link_design $::env(DESIGN_NAME)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

initialize_floorplan -site $::env(PLACE_SITE) -die_area $::env(DIE_AREA) -core_area $::env(CORE_AREA)
source $::env(PLATFORM_DIR)/make_tracks.tcl
source $::env(PLACEMENT)
check_placement -verbose

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

source $::env(PLATFORM_DIR)/fastroute.tcl
global_route -congestion_iterations 30 -verbose
detailed_route -output_drc drc.rpt -droute_end_iter $::env(DETAILED_ROUTE_END_ITERATION) -verbose 1

if {![design_is_routed -verbose]} {
    puts "dense: the design has unrouted nets"
    exit 1
}
write_def route.def
puts "dense: routed"
