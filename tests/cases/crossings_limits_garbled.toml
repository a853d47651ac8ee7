[[spec]]
name = "range_low"
figure = "dco.f_low_ghz"
max = 3.0 GHz
