# an own part for the datasheet tests
include = "limits.toml"

[[spec]]
name = "mismatch"
about = "Swing under mismatch"
figure = "swing.swing_pct"
min = 40
unit = "% of VDD"
corners = ["fs_cold"]
samples = 2

[[spec]]
name = "lowv"
about = "Access at 0.45 V"
figure = "lowv.access_ns"
max = 5000
unit = "ns"
stretch = true
