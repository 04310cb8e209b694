# ============================================================================
# between_points.toml    Probe points between the Liberty index points
# ============================================================================
# Each case is simulated on every arc at its corners and held to 5 % or 2 ps
# of the table read as OpenSTA reads it. A key whose cases miss stands in
# signoff/pending.

# Middle of the kit's first slew and load spans
[[case]]
key     = "case:first_spans_between_points"
slew_ns = 0.05
load_pf = 0.010
corners = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]

# Middle of the library's first slew and load spans
[[case]]
key     = "case:first_spans_between_points"
slew_ns = 0.0576
load_pf = 0.002
corners = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]

# Middles of the load spans that split the kit's first, at the last slew,
# where the kit's span missed by most
[[case]]
key     = "case:first_spans_between_points"
slew_ns = 2.5074
load_pf = 0.0055
corners = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]

[[case]]
key     = "case:first_spans_between_points"
slew_ns = 2.5074
load_pf = 0.0157
corners = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]

# Between the last two index slews at the slow corner
[[case]]
key     = "case:slow_grid_between_points"
slew_ns = 1.885
load_pf = 0.0122
corners = ["slow_1p08V_125C"]
