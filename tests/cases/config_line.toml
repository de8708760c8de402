kind = "analog"

[[corner]]
name = "typ"
process = "tt"
@LINE@
temp = 27
