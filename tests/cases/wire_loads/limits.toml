[[spec]]
name = "range_low"
figure = "dco.f_low_ghz"
max = 3.0
unit = "GHz"

[[spec]]
name = "range_high"
figure = "dco.f_high_ghz"
min = 4.0
unit = "GHz"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 30
unit = "mW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "window_low_first"
figure = "dco.window"
min = 1.0
max = 5.0

[[spec]]
name = "spur_stretch"
figure = "loop.spur_dbc"
max = -40
stretch = true
