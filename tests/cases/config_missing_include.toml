# the limits file is not there

include = "no_such.limits.toml"
name = "missing_include"
