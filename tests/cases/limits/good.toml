# Limits file for tests/test_limits.tcl, in the form of signoff/pixel.limits.toml
kind = "analog"

[[corner]]
name = "read_noise"
process = "tt"
vdd = 1.8

# Rows with a lower bound, an upper bound and both
[[spec]]
name = "swing"
figure = "integration.swing_v"
min = 0.5
unit = "V"
about = "linear swing at the photodiode after CDS, INL at most 2 %"
at = {temp = [-40, 85], vdd = [1.62, 1.98]}

[[spec]]
name = "inl"
figure = "integration.inl_pct"
max = 2 # percent
unit = "%"

[[spec]]
name = "trip_error"
figure = "trip.trip_error_mv"
min = -50
max = +5e1
samples = 40
corners = ["tt", "ss", "ff"]

[[spec]]   # a row with a grouped number
name = "grouped"
figure = "pixel.electrons"
max = 1_000.5

[library]
cells = ["pixel"]
