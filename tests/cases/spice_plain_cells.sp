.subckt divider in out
r1 in out {rtop}
r2 out 0 3k
.ends divider
