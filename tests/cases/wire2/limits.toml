kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125

[[spec]]
name = "buffer_edge"
figure = "buffer.transition_ps"
max = 25
unit = "ps"

[[spec]]
name = "band_overlap"
figure = "osc.band_overlap_pct"
min = 25
unit = "%"

[[spec]]
name = "supply_jitter"
figure = "osc.sij_pp_ps"
max = 60
unit = "ps"
stretch = true

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 32
unit = "mW"
corners = ["tt"]
