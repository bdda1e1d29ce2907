# tt_27 again, after good.toml has given it.
include = "tests/cases/spec/good.toml"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.0
temp = 27
params = {iload = 10e-6, cload = 10e-12, fclk = 100e6, vref = 0.6}
