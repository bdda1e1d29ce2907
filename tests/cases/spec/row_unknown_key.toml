# A row key that signoff does not know (limit, for min).
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27
params = {iload = 10e-6, cload = 10e-12, fclk = 100e6, vref = 0.6}

[[spec]]
name = "vout_min"
figure = "reg.vout_min"
min = 5.0
limit = 5.0
