# loop_b includes loop_a, which includes loop_b.
include = "tests/cases/spec/loop_a.toml"
