.temp 25
