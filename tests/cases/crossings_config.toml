include = "signoff/gyrator_wk4n.limits.toml"
name = "crossings_case"

[[cell]]
name = "gyrator_wk4n"
schematic = "@SCHEMATIC@"
ports = "P VDD VSS IBIAS"

[[bench]]
name = "y11"
deck = "benches/gyrator_y11.sp"

[spice]
include = ["@WELLS@"]

[[corner]]
name = "sf_hot_low"
process = "sf"
vdd = 1.14
temp = 85
