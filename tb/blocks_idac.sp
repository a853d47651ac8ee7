blocks bench: sairo_idac and sairo_bias at DC with vr held, one operating point a code
.include setup.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vvr vr 0 0
xbias vdd 0 vdd vbp sairo_bias

* CODE BITS
* Every bit and vr are plain sources that the control block sets for each code.
Vb5 band5 0 0
Vb4 band4 0 0
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0
Vt14 ith14 0 0
Vt13 ith13 0 0
Vt12 ith12 0 0
Vt11 ith11 0 0
Vt10 ith10 0 0
Vt9 ith9 0 0
Vt8 ith8 0 0
Vt7 ith7 0 0
Vt6 ith6 0 0
Vt5 ith5 0 0
Vt4 ith4 0 0
Vt3 ith3 0 0
Vt2 ith2 0 0
Vt1 ith1 0 0
Vt0 ith0 0 0
Vi3 ibin3 0 0
Vi2 ibin2 0 0
Vi1 ibin1 0 0
Vi0 ibin0 0 0

* DAC
xdac vdd 0 vbp band5 band4 band3 band2 band1 band0
+ ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7 ith6 ith5 ith4 ith3 ith2 ith1 ith0
+ ibin3 ibin2 ibin1 ibin0 out sairo_idac
Vout out vr 0

* The control block, one alter set and operating point a code, is written by the run.
.include codes.inc
.end
