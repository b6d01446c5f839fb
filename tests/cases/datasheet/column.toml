# a drawn block for the datasheet tests
kind = "analog"
kit = "sky130"

[[spec]]
name = "discharge"
about = "Column discharge"
figure = "colread.discharge_ns"
max = 350
unit = "ns"
