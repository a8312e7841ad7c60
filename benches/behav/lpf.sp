.subckt lpf vctrl vdump preset gain_up gain_dn vbn vbp vdd vss
* FILTER
R1 vctrl vc1 {2.6k*res_scale}
C1 vc1 vss {32p*cap_scale}
C2 vctrl vss {1.1p*cap_scale}
.ends
