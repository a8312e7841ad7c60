edeclk preset state of the bias, pump and filter
.include header.spice
.include cells.spice
* the loop bench alone reads the state late in presetting, and the bench's own value replaces this one
.param t_late=0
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
* The run settles with the code and level that the lock run starts from, and at t_step takes the code and level
* that presetting applies, as the logic does when presetting begins.
Vcode0 code0 0 PWL(0 {start_code_b0*vdd} {t_step} {start_code_b0*vdd} {t_step+20p} {code_b0*vdd})
Vcode1 code1 0 PWL(0 {start_code_b1*vdd} {t_step} {start_code_b1*vdd} {t_step+20p} {code_b1*vdd})
Vcode2 code2 0 PWL(0 {start_code_b2*vdd} {t_step} {start_code_b2*vdd} {t_step+20p} {code_b2*vdd})
Vcode3 code3 0 PWL(0 {start_code_b3*vdd} {t_step} {start_code_b3*vdd} {t_step+20p} {code_b3*vdd})
Vcode4 code4 0 PWL(0 {start_code_b4*vdd} {t_step} {start_code_b4*vdd} {t_step+20p} {code_b4*vdd})
Vcode5 code5 0 PWL(0 {start_code_b5*vdd} {t_step} {start_code_b5*vdd} {t_step+20p} {code_b5*vdd})
Vcode6 code6 0 PWL(0 {start_code_b6*vdd} {t_step} {start_code_b6*vdd} {t_step+20p} {code_b6*vdd})
Vpreset preset 0 {vdd}
Vgain_up gain_up 0 PWL(0 {start_gain_up*vdd} {t_step} {start_gain_up*vdd} {t_step+20p} {gain_up*vdd})
Vgain_dn gain_dn 0 PWL(0 {start_gain_dn*vdd} {t_step} {start_gain_dn*vdd} {t_step+20p} {gain_dn*vdd})

.csparam t_step={t_step}
.csparam t_early={t_step-200n}
.csparam t_closing={t_closing}
.csparam t_late={t_late}

* A 5 ns step limit stalled the bias start-up node at ff, so the limit is 1 ns.
.option method=trap abstol=1e-10
.tran 1n {t_closing} 0 1n

.control
set num_threads=1
run
meas tran vbn_end find v(vbn) at=$&t_step
meas tran vbp_end find v(vbp) at=$&t_step
meas tran vbpr_end find v(vbpr) at=$&t_step
meas tran vdump_end find v(vdump) at=$&t_step
meas tran vctrl_end find v(vctrl) at=$&t_step
meas tran zero_end find v(xlpf.zero) at=$&t_step
meas tran divider_end find v(xlpf.divider) at=$&t_step
* the inner nodes of the bias core and the dump follower start the lock run too, or they kick vbn and vdump
meas tran bias_core_gate_end find v(xbias.core_gate) at=$&t_step
meas tran bias_src_end find v(xbias.src) at=$&t_step
meas tran bias_mirror_source_end find v(xbias.mirror_source) at=$&t_step
meas tran bias_diode_source_end find v(xbias.diode_source) at=$&t_step
meas tran bias_start_end find v(xbias.start) at=$&t_step
meas tran follow_load_n_end find v(xcp.xfollow.load_n) at=$&t_step
meas tran follow_tail_n_end find v(xcp.xfollow.tail_n) at=$&t_step
meas tran follow_load_p_end find v(xcp.xfollow.load_p) at=$&t_step
meas tran follow_tail_p_end find v(xcp.xfollow.tail_p) at=$&t_step
meas tran vbn_early find v(vbn) at=$&t_early
meas tran vbp_early find v(vbp) at=$&t_early
meas tran vbpr_early find v(vbpr) at=$&t_early
meas tran vdump_early find v(vdump) at=$&t_early
meas tran vctrl_early find v(vctrl) at=$&t_early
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
* CLOSING
meas tran vctrl_closing find v(vctrl) at=$&t_closing
meas tran zero_closing find v(xlpf.zero) at=$&t_closing
meas tran vbn_closing find v(vbn) at=$&t_closing
meas tran vbpr_closing find v(vbpr) at=$&t_closing
meas tran vdump_closing find v(vdump) at=$&t_closing
echo "closing_vctrl = $&vctrl_closing"
echo "closing_zero = $&zero_closing"
echo "closing_vbn = $&vbn_closing"
echo "closing_vbpr = $&vbpr_closing"
echo "closing_vdump = $&vdump_closing"
* LATE START
* the lock run starts from this state a few reference cycles before closing
meas tran vbn_late find v(vbn) at=$&t_late
meas tran vbp_late find v(vbp) at=$&t_late
meas tran vbpr_late find v(vbpr) at=$&t_late
meas tran vdump_late find v(vdump) at=$&t_late
meas tran vctrl_late find v(vctrl) at=$&t_late
meas tran zero_late find v(xlpf.zero) at=$&t_late
meas tran divider_late find v(xlpf.divider) at=$&t_late
meas tran bias_core_gate_late find v(xbias.core_gate) at=$&t_late
meas tran bias_src_late find v(xbias.src) at=$&t_late
meas tran bias_mirror_source_late find v(xbias.mirror_source) at=$&t_late
meas tran bias_diode_source_late find v(xbias.diode_source) at=$&t_late
meas tran bias_start_late find v(xbias.start) at=$&t_late
meas tran follow_load_n_late find v(xcp.xfollow.load_n) at=$&t_late
meas tran follow_tail_n_late find v(xcp.xfollow.tail_n) at=$&t_late
meas tran follow_load_p_late find v(xcp.xfollow.load_p) at=$&t_late
meas tran follow_tail_p_late find v(xcp.xfollow.tail_p) at=$&t_late
echo "late_vbn = $&vbn_late"
echo "late_vbp = $&vbp_late"
echo "late_vbpr = $&vbpr_late"
echo "late_vdump = $&vdump_late"
echo "late_vctrl = $&vctrl_late"
echo "late_zero = $&zero_late"
echo "late_divider = $&divider_late"
echo "late_bias_core_gate = $&bias_core_gate_late"
echo "late_bias_src = $&bias_src_late"
echo "late_bias_mirror_source = $&bias_mirror_source_late"
echo "late_bias_diode_source = $&bias_diode_source_late"
echo "late_bias_start = $&bias_start_late"
echo "late_follow_load_n = $&follow_load_n_late"
echo "late_follow_tail_n = $&follow_tail_n_late"
echo "late_follow_load_p = $&follow_load_p_late"
echo "late_follow_tail_p = $&follow_tail_p_late"
echo END_OF_RUN
.endc
.end
