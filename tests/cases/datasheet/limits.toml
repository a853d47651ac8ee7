[[spec]]
name = "range_low"
figure = "dco.f_low_ghz"
max = 3.0
unit = "GHz"
about = "Lowest band frequency (schematic)"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 30
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "Power at 4.0 GHz (schematic)"
