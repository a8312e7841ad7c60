edeclk preset state of the bias, pump and filter
.include header.spice
.include cells.spice
.include bench.spice

* SUPPLY
* The bias needs over a microsecond to start from a supply ramp, and the pump's operating point does not
* converge at every corner, so the preset state is reached by a transient of these blocks alone.
* A 1 ns ramp stalled the time step on the bias start-up node at ff, so the ramp takes 10 ns.
Vdd vdd 0 PWL(0 0 10n {vdd})
Xbias vbn vbp vdd 0 cp_bias
Xcp up upb dn dnb code0 code1 code2 code3 code4 code5 code6 vctrl vdump vbn vbp vbpr vdd 0 cp
Xlpf vctrl vdump preset gain_up gain_dn vbn vbpr vdd 0 lpf

* PFD IN RESET
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* CODES AND PRESET
Vcode0 code0 0 {code_b0*vdd}
Vcode1 code1 0 {code_b1*vdd}
Vcode2 code2 0 {code_b2*vdd}
Vcode3 code3 0 {code_b3*vdd}
Vcode4 code4 0 {code_b4*vdd}
Vcode5 code5 0 {code_b5*vdd}
Vcode6 code6 0 {code_b6*vdd}
Vpreset preset 0 {vdd}
Vgain_up gain_up 0 {gain_up*vdd}
Vgain_dn gain_dn 0 {gain_dn*vdd}

* A 5 ns step limit stalled the bias start-up node at ff, so the limit is 1 ns.
.option method=trap abstol=1e-10
.tran 1n 4u 0 1n

.control
set num_threads=1
run
meas tran vbn_end find v(vbn) at=4u
meas tran vbp_end find v(vbp) at=4u
meas tran vbpr_end find v(vbpr) at=4u
meas tran vdump_end find v(vdump) at=4u
meas tran vctrl_end find v(vctrl) at=4u
meas tran zero_end find v(xlpf.zero) at=4u
meas tran divider_end find v(xlpf.divider) at=4u
* the inner nodes of the bias core and the dump follower start the lock run too, or they kick vbn and vdump
meas tran bias_core_gate_end find v(xbias.core_gate) at=4u
meas tran bias_src_end find v(xbias.src) at=4u
meas tran bias_mirror_source_end find v(xbias.mirror_source) at=4u
meas tran bias_diode_source_end find v(xbias.diode_source) at=4u
meas tran bias_start_end find v(xbias.start) at=4u
meas tran follow_load_n_end find v(xcp.xfollow.load_n) at=4u
meas tran follow_tail_n_end find v(xcp.xfollow.tail_n) at=4u
meas tran follow_load_p_end find v(xcp.xfollow.load_p) at=4u
meas tran follow_tail_p_end find v(xcp.xfollow.tail_p) at=4u
meas tran vbn_early find v(vbn) at=3.8u
meas tran vbp_early find v(vbp) at=3.8u
meas tran vbpr_early find v(vbpr) at=3.8u
meas tran vdump_early find v(vdump) at=3.8u
meas tran vctrl_early find v(vctrl) at=3.8u
let drift_bias = max(abs(vbn_end-vbn_early), abs(vbp_end-vbp_early))
let drift_pump = max(abs(vbpr_end-vbpr_early), abs(vdump_end-vdump_early))
let drift_mv = max(drift_bias, max(drift_pump, abs(vctrl_end-vctrl_early)))*1e3
echo "ic_vbn = $&vbn_end"
echo "ic_vbp = $&vbp_end"
echo "ic_vbpr = $&vbpr_end"
echo "ic_vdump = $&vdump_end"
echo "ic_vctrl = $&vctrl_end"
echo "ic_zero = $&zero_end"
echo "ic_divider = $&divider_end"
echo "ic_bias_core_gate = $&bias_core_gate_end"
echo "ic_bias_src = $&bias_src_end"
echo "ic_bias_mirror_source = $&bias_mirror_source_end"
echo "ic_bias_diode_source = $&bias_diode_source_end"
echo "ic_bias_start = $&bias_start_end"
echo "ic_follow_load_n = $&follow_load_n_end"
echo "ic_follow_tail_n = $&follow_tail_n_end"
echo "ic_follow_load_p = $&follow_load_p_end"
echo "ic_follow_tail_p = $&follow_tail_p_end"
echo "preset_drift_mv = $&drift_mv"
echo END_OF_RUN
.endc
.end
