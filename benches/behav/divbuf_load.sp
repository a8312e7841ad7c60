.subckt divbuf_load in vdd vss
Cin in vss 0.3f
.ends
