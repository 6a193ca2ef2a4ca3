# Small configuration for the results table tests
include = "signoff/demo.limits.toml"

[library]
cells = ["tha_core", "tha_bias"]
schematic = "spice/{cell}.spice"

[[bench]]
name = "capture"
deck = "benches/capture.sp"

[[bench]]
name = "logic"
command = "python3 -m measure.logic"
no_corners = "event-driven RTL simulation"
