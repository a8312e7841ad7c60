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
* Preset is held high from the start, and the gain steps follow the sequencer's order: down at 20 ns, up at
* 520 ns and release at 1020 ns. Each window is 500 ns, so that the level read 2 ns before the next change
* lies within a seventh of the criterion even for the first divider's 76 ns time constant at ss.
vpreset preset_src 0 {vdd}
vgaindn gain_dn_src 0 pwl(0 0 20n 0 20.02n {vdd} 520n {vdd} 520.02n 0)
vgainup gain_up_src 0 pwl(0 0 520n 0 520.02n {vdd} 1020n {vdd} 1020.02n 0)
Rpreset preset_src preset 1k
Rgainup gain_up_src gain_up 1k
Rgaindn gain_dn_src gain_dn 1k

.control
set num_threads=1
* A 1 ns step limit moves the settling times by under 0.3 ns against 100 ps, at a sixth of the CPU.
tran 20p 1520n 0 1n
meas tran v_mid find v(vctrl) at=18n
meas tran v_dn find v(vctrl) at=518n
meas tran v_up find v(vctrl) at=1018n
meas tran v_up_zero find v(xlpf.zero) at=1018n
meas tran v_end find v(vctrl) at=1518n
meas tran v_supply find v(vdd) at=18n

* SETTLING TO 1% OF EACH STEP
* Both filter nodes are timed against the level they reach at the end of the window.
let step_dn = abs(v_dn-v_mid)
let step_up = abs(v_up-v_dn)
let step_end = abs(v_end-v_up)
let rest_ctrl_dn = abs(v(vctrl)-v_dn)/step_dn
let rest_zero_dn = abs(v(xlpf.zero)-v_dn)/step_dn
let rest_ctrl_up = abs(v(vctrl)-v_up)/step_up
let rest_zero_up = abs(v(xlpf.zero)-v_up)/step_up
let rest_ctrl_end = abs(v(vctrl)-v_end)/step_end
let rest_zero_end = abs(v(xlpf.zero)-v_end)/step_end
meas tran t_ctrl_dn when rest_ctrl_dn=0.01 fall=last from=20n to=518n
meas tran t_zero_dn when rest_zero_dn=0.01 fall=last from=20n to=518n
meas tran t_ctrl_up when rest_ctrl_up=0.01 fall=last from=520n to=1018n
meas tran t_zero_up when rest_zero_up=0.01 fall=last from=520n to=1018n
meas tran t_ctrl_end when rest_ctrl_end=0.01 fall=last from=1020n to=1518n
meas tran t_zero_end when rest_zero_end=0.01 fall=last from=1020n to=1518n
let settle_dn = (max(t_ctrl_dn, t_zero_dn)-20e-9)*1e9
let settle_up = (max(t_ctrl_up, t_zero_up)-520e-9)*1e9
let settle_end = (max(t_ctrl_end, t_zero_end)-1020e-9)*1e9
let step_dn_mv = step_dn*1e3
let step_up_mv = step_up*1e3
let step_end_mv = step_end*1e3

let gain_up = v_up-v_mid
let gain_dn = v_dn-v_mid
let half = (v_mid-v_supply/2)*1e3
let back = (v_end-v_mid)*1e3
let lag = (v_up-v_up_zero)*1e3
echo "preset_down_ns = $&settle_dn"
echo "preset_down_step_mv = $&step_dn_mv"
echo "preset_up_ns = $&settle_up"
echo "preset_up_step_mv = $&step_up_mv"
echo "preset_release_ns = $&settle_end"
echo "preset_release_step_mv = $&step_end_mv"
echo "preset_criterion_pct = 1"
echo "preset_offset_mv = $&half"
echo "preset_return_mv = $&back"
echo "zero_lag_mv = $&lag"
echo "gain_step_up_v = $&gain_up"
echo "gain_step_dn_v = $&gain_dn"
echo END_OF_RUN
.endc
.end
