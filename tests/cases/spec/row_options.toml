# signoff's other row keys and a further bench parameter, all good: at over an array, corners,
# statistic, reason; vddio passes through the corner's params.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27
params = {iload = 10e-6, cload = 10e-12, fclk = 100e6, vref = 0.6, vddio = 3.3}

[[spec]]
name = "trip_sigma"
figure = "trip.vtrip"
max = 0.05
at = {temp = [-40, 120], cload = "4p"}
corners = ["tt_27"]
reason = "mismatch is judged at the typical corner"
samples = 40
statistic = "sigma"
unit = "V"
