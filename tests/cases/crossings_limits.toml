include = "signoff/other.toml"
kind = "models"

[models]
no_liberty = "a reason"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
params = { rscale = 1.0, cscale = 1.0 }

# rows

[[spec]]
name = "range_low"
figure = "dco.f_low_ghz"
max = 3.0
unit = "GHz"
about = "Lowest band frequency, with a comma"

[[spec]]
name = "range_high"
figure = "dco.f_high_ghz"
min = 4.0   # GHz
unit = "GHz"

[[spec]]
name = "power"
figure = "dco.total_mw"
max = 30
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "divider"
figure = "div.miscounts"
max = 0
