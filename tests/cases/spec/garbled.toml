# Not TOML: a table header that never closes.
kind = "analog"
[[corner
name = "tt_27"
