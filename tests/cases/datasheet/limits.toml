# a locked part for the datasheet tests
kind = "models"
kit = "sky130"

[[spec]]
name = "access"
about = "Read access"
figure = "macro.access_ns"
max = 1000
unit = "ns"
corners = ["ss_cold"]

[[spec]]
name = "swing"
about = "Bitline swing | at SENSE"
figure = "swing.swing_pct"
min = 40
unit = "% of VDD"

[[spec]]
name = "snm"
about = "Hold margin, mean minus three sigma"
figure = "snm.snm_mv"
min = 60
unit = "mV"
corners = ["tt"]
samples = 50
statistic = "3sigma"

[[spec]]
name = "model"
about = "Model against transistors"
figure = "model.error_pct"
max = 15
unit = "%"
