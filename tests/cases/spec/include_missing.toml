# An include whose target does not exist.
include = "tests/cases/spec/absent.toml"
kind = "analog"
kit = "sky130"
