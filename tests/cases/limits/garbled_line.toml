# Limits file for tests/test_limits.tcl with an array over two lines
kind = "analog"

[[spec]]
name = "swing"
min = 0.5
corners = ["tt",
    "ss"]
