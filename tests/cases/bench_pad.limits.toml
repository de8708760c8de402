# bench_pad: specification table of the bench command's test cell
kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 85

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40

# ROWS
[[spec]]
name = "supply_current"
figure = "op.idd_ma"
max = 10
unit = "mA"

[[spec]]
name = "scaled_current"
figure = "op.scaled_ma"
min = 0.1
max = 10
unit = "mA"
at = {gain = [1, 2]}

[[spec]]
name = "supply_voltage"
figure = "op.vdd_v"
unit = "V"
stretch = true

[[spec]]
name = "supply_current_mismatch"
figure = "op.idd_ma"
max = 10
unit = "mA"
samples = 2

[[spec]]
name = "area"
figure = "bench_pad.area_um2"
max = 100
unit = "um2"
