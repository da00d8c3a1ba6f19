# Limits file for tests/test_limits.tcl, with other INL and swing limits than the specification
kind = "analog"

[[spec]]
name = "swing"
figure = "integration.swing_v"
min = 0.3
unit = "V"

[[spec]]
name = "inl"
figure = "integration.inl_pct"
max = 0.2
unit = "%"
