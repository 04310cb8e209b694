# ============================================================================
# between_points.toml    Probe points between the Liberty index points
# ============================================================================
# Each case is simulated on every arc at its corners and held to 5 % or 2 ps
# of the table read as OpenSTA reads it. A case that misses stands in
# signoff/pending under its key.

# Middle of the first slew and load spans of the kit's grid
[[case]]
key     = "case:first_spans_between_points"
slew_ns = 0.05
load_pf = 0.010
corners = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]

# Between the kit's last two index slews at the slow corner
[[case]]
key     = "case:slow_grid_between_points"
slew_ns = 1.885
load_pf = 0.0122
corners = ["slow_1p08V_125C"]
