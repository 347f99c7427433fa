# Limits of the datasheet test configuration
kind = "models"
kit = "sky130"

[[spec]]
name = "lock_typical"
figure = "loop.locked"
min = 1
about = "the transistor loop reaches and holds lock"
corners = ["tt"]

[[spec]]
name = "lock"
figure = "loop.locked"
min = 1
about = "the transistor loop reaches and holds lock"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 3
unit = "ps"
about = "integrated jitter 10 kHz to 50 MHz | estimate"

[[spec]]
name = "dtc_gain_error"
figure = "model.dtc_gain_error_pct"
max = 2
unit = "%"
stretch = true
about = "converter gain error after LMS trim"

[[spec]]
name = "range_low"
figure = "osc.fout_min_ghz"
max = 1.17
unit = "GHz"
about = "lowest output frequency (VCO/2) over all bands, tune 0.35 to 1.45 V"
