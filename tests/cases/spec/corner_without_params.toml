# A corner with no params at all.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "vout_min"
figure = "reg.vout_min"
min = 5.0
