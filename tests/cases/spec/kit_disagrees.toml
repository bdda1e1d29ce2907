# good.toml says sky130; this file, which includes it, says otherwise.
include = "tests/cases/spec/good.toml"
kit = "nokit"
