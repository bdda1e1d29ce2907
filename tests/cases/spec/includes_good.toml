# good.toml by include, then a corner and a row of its own, which come after good.toml's.
include = "tests/cases/spec/good.toml"

[[corner]]
name = "ss_120"
process = "ss"
vdd = 1.2
temp = 120
res = "high"
cap = "high"
params = {iload = 10e-6, cload = 10e-12, fclk = 100e6, vref = 0.6}

[[spec]]
name = "vout_max"
figure = "reg.vout_max"
max = 5.6
unit = "V"
