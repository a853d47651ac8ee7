.subckt inner a b
R1 a b 1k
.ends inner

.subckt wide vdd vss in0 in1
+ out0 out1
+ out2
R1 in0 out0 1k
.ends wide
