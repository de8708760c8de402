kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
stretch = false
