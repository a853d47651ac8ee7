* header of the blocks deck tests
.temp 25
.param vdd=0.7
