# Limits file for tests/test_limits.tcl, one garbled bound in each row
kind = "analog"

[[spec]]
name = "letter"
max = 2O

[[spec]]
name = "quoted"
max = "2"

[[spec]]
name = "infinite"
max = inf

[[spec]]
name = "overflow"
max = 1e999

[[spec]]
name = "trailing"
max = 2 %

[[spec]]
name = "empty_exponent"
min = 5e

[[spec]]
name = "double_underscore"
min = 1__000

[[spec]]
name = "inl"
figure = "integration.inl_pct"
max = 2,5
unit = "%"

[[spec]]
name = "swing"
figure = "integration.swing_v"
min = 0.5
unit = "V"
