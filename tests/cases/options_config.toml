include = "signoff/lna_wlan24.limits.toml"

[[bench]]
name = "op"
deck = "build/wlan24/benches/op.sp"
options = "kept"

# Gear and a small gmin
[spice]
options = "method=gear gmin=1e-15"   # old reason
include = ["build/wlan24/ai/lna_wlan24_ai_well.spice"]

[[corner]]
name = "hot"
process = "ss"
vdd = 1.14
temp = 85
