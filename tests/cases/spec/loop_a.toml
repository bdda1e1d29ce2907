# loop_a includes loop_b, which includes loop_a.
include = "tests/cases/spec/loop_b.toml"
kind = "analog"
kit = "sky130"
