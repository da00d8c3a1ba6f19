# Limits file for tests/test_limits.tcl with a bound given twice in one row
kind = "analog"

[[spec]]
name = "swing"
min = 0.5
min = 0.4
