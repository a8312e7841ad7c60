lpf preset settling and gain step
.include header.spice
.include cells.spice
.include bench.spice
.option method=trap abstol=1e-10

vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 cp_bias
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 c6 vctrl vdump vbn vbp vbpr vdd 0 cp
xlpf vctrl vdump preset gain_up gain_dn vbn vbpr vdd 0 lpf
Cvco vctrl 0 {20f*cap_scale}

* PUMP IDLE AT CODE 24
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 0
vc6 c6 0 0

* CONTROLS THROUGH 1 KOHM
* Preset is held high from the start. The gain-up step leaves both filter nodes 0.1 V above the divider, and the settling is timed from its falling edge.
vpreset preset_src 0 {vdd}
vgainup gain_up_src 0 pulse(0 {vdd} 20n 20p 20p 300n 2u)
vgaindn gain_dn_src 0 pulse(0 {vdd} 620n 20p 20p 300n 2u)
Rpreset preset_src preset 1k
Rgainup gain_up_src gain_up 1k
Rgaindn gain_dn_src gain_dn 1k

.control
set num_threads=1
tran 20p 940n 0 100p
meas tran v_mid find v(vctrl) at=18n
meas tran v_up find v(vctrl) at=318n
meas tran v_up_zero find v(xlpf.zero) at=318n
meas tran v_end find v(vctrl) at=618n
meas tran v_dn find v(vctrl) at=918n
meas tran v_supply find v(vdd) at=18n
let dev_ctrl = abs(v(vctrl)-v_end)
let dev_zero = abs(v(xlpf.zero)-v_end)
meas tran t_ctrl when dev_ctrl=0.001 fall=last from=320n to=618n
meas tran t_zero when dev_zero=0.001 fall=last from=320n to=618n
let settle = (max(t_ctrl, t_zero)-320e-9)*1e9
let step_up = v_up-v_mid
let step_dn = v_dn-v_mid
let half = (v_mid-v_supply/2)*1e3
let lag = (v_up-v_up_zero)*1e3
echo "preset_settle_ns = $&settle"
echo "preset_offset_mv = $&half"
echo "zero_lag_mv = $&lag"
echo "gain_step_up_v = $&step_up"
echo "gain_step_dn_v = $&step_dn"
echo END_OF_RUN
.endc
.end
