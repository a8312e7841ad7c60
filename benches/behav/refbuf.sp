.subckt refbuf in out vdd vss
Bout out vss V={vdd/2}*(1+tanh(20*(v(in)/{vdd}-0.5)))
.ends
