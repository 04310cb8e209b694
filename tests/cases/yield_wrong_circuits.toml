# ============================================================================
# yield_wrong_circuits.toml    Yield decks on broken copies of a full adder
# ============================================================================
# For `signoff sim` only. The schematic of the cell is a broken copy of its
# extracted netlist, which --schematic -D fault=NAME runs. Without
# --schematic, sim runs the extraction of the drawn layout.

include = "signoff/vela_carry.limits.toml"

[vars]
fault = "series_open"

[library]
cells     = ["vc_fa_mirror_x1"]
layout    = "build/gds/{cell}.gds"
schematic = "tests/cases/{cell}_$fault.spice"

[[bench]]
name = "yield_vc_fa_mirror_x1"
deck = "benches/yield_vc_fa_mirror_x1.sp"

[[bench]]
name = "yield_counting_vc_fa_mirror_x1"
deck = "tests/cases/yield_counting_vc_fa_mirror_x1.sp"
