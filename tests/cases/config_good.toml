include = "config_included.toml"
name = "reader_case"   # a comment after a value

[[cell]]
name = "amp"
ports = "A \"B\" C"

[spice]
include = ["one.spice", "two # not a comment.spice",]
options = "reltol=1e-4"

  # an indented comment
[[corner]]
name = "cold"
process = "ss"
vdd = -1.5e-1
temp = -40
