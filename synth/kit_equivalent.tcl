# ============================================================================
# kit_equivalent.tcl    Yosys recipe mapping one cell function onto the kit
# ============================================================================

if {$argc != 3} {
    error "kit_equivalent.tcl needs VERILOG MODULE LIBERTY, got: $argv"
}
lassign $argv verilog top liberty

# Synthesis
yosys read_verilog $verilog
yosys synth -top $top

# Mapping onto the kit
yosys abc -liberty $liberty
yosys opt_clean

# Results
yosys tee -q -o stat.txt stat -liberty $liberty
yosys write_json netlist.json
