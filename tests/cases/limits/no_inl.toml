# Limits file for tests/test_limits.tcl without the inl row
kind = "analog"

[[spec]]
name = "swing"
figure = "integration.swing_v"
min = 0.5
unit = "V"
