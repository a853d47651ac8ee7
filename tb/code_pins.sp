* CODE PINS
* band (0..63) and integ (0..255) as static levels on sairo_dco's code pins, each through 200 ohm
.subckt code_pin out on=0
Vpin src 0 {vdd*on}
Rpin src out 200
.ends code_pin

xb5 band5 code_pin on={floor(band/32) - 2*floor(band/64)}
xb4 band4 code_pin on={floor(band/16) - 2*floor(band/32)}
xb3 band3 code_pin on={floor(band/8) - 2*floor(band/16)}
xb2 band2 code_pin on={floor(band/4) - 2*floor(band/8)}
xb1 band1 code_pin on={floor(band/2) - 2*floor(band/4)}
xb0 band0 code_pin on={band - 2*floor(band/2)}
xt14 ith14 code_pin on={floor(integ/16) > 14 ? 1 : 0}
xt13 ith13 code_pin on={floor(integ/16) > 13 ? 1 : 0}
xt12 ith12 code_pin on={floor(integ/16) > 12 ? 1 : 0}
xt11 ith11 code_pin on={floor(integ/16) > 11 ? 1 : 0}
xt10 ith10 code_pin on={floor(integ/16) > 10 ? 1 : 0}
xt9 ith9 code_pin on={floor(integ/16) > 9 ? 1 : 0}
xt8 ith8 code_pin on={floor(integ/16) > 8 ? 1 : 0}
xt7 ith7 code_pin on={floor(integ/16) > 7 ? 1 : 0}
xt6 ith6 code_pin on={floor(integ/16) > 6 ? 1 : 0}
xt5 ith5 code_pin on={floor(integ/16) > 5 ? 1 : 0}
xt4 ith4 code_pin on={floor(integ/16) > 4 ? 1 : 0}
xt3 ith3 code_pin on={floor(integ/16) > 3 ? 1 : 0}
xt2 ith2 code_pin on={floor(integ/16) > 2 ? 1 : 0}
xt1 ith1 code_pin on={floor(integ/16) > 1 ? 1 : 0}
xt0 ith0 code_pin on={floor(integ/16) > 0 ? 1 : 0}
xi3 ibin3 code_pin on={floor(integ/8) - 2*floor(integ/16)}
xi2 ibin2 code_pin on={floor(integ/4) - 2*floor(integ/8)}
xi1 ibin1 code_pin on={floor(integ/2) - 2*floor(integ/4)}
xi0 ibin0 code_pin on={integ - 2*floor(integ/2)}
