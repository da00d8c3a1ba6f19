# Limits file for tests/test_limits.tcl with a row without a name
kind = "analog"

[[spec]]
figure = "integration.swing_v"
min = 0.5

[[spec]]
name = "swing"
min = 0.5
