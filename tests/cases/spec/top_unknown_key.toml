# A top-level key that signoff does not know (corners, for corner).
corners = ["tt_27"]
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
