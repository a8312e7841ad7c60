.subckt refbuf in out vdd vss
Bout out vss V={vdd/2}*(1+tanh(20*(v(in)/{vdd}-0.5)))
.ends

.subckt divbuf in out vdd vss
Bout out vss V={vdd/2}*(1+tanh(20*(v(in)/{vdd}-0.5)))
.ends

.subckt divbuf_load in vdd vss
Cin in vss 0.3f
.ends

.subckt phase_buf in out vdd vss
Bout out vss V={vdd/2}*(1+tanh(20*(v(in)/{vdd}-0.5)))
.ends
