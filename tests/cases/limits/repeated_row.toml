# Limits file for tests/test_limits.tcl with two rows of one name
kind = "analog"

[[spec]]
name = "swing"
min = 0.5

[[spec]]
name = "swing"
min = 0.4
