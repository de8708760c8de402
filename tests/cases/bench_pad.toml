include = "tests/cases/bench_pad.limits.toml"

[[cell]]
name = "bench_pad"
layout = ""
schematic = "tests/cases/bench_pad.sp"
ports = "RFIN RFOUT VDD VSS"

[[bench]]
name = "op"
deck = "tests/cases/bench_op.sp"
as_printed = ["idd_ma"]    # well under a milliampere through the small nmos, not a unit slip

# The op deck quits at this corner.
[[corner]]
name = "low"
process = "tt"
vdd = 1.0
temp = 27
