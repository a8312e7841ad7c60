.subckt lpf vctrl vdump preset gain_up gain_dn vbn vbp vdd vss
* FILTER
R1 vctrl zero {2.6k*res_scale}
C1 zero vss {32p*cap_scale}
C2 vctrl vss {1.1p*cap_scale}

* PRESET
* 650 ohm to vdd/2 on both nodes while preset is high, as the transistor network presents
Bpreset_ctrl vctrl vss I=(v(preset)>{vdd/2})*(v(vctrl)-{vdd/2})/650
Bpreset_zero zero vss I=(v(preset)>{vdd/2})*(v(zero)-{vdd/2})/650
.ends
