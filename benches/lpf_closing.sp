lpf preset write and closing with the pump idle
.include header.spice
.include cells.spice
.include bench.spice
* With the default charge tolerance the time step stalled on the bias start node at the write edge.
.option method=trap abstol=1e-10 chgtol=1e-18

vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 cp_bias
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 c6 vctrl vdump vbn vbp vbpr vdd 0 cp
xlpf vctrl vdump preset gain_up gain_dn vbn vbpr vdd 0 lpf
Cvco vctrl 0 {20f*cap_scale}
.ic v(vctrl)={vdd/2} v(xlpf.zero)={vdd/2}

* PUMP IDLE AT CODE 56
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 {vdd}
vc6 c6 0 0

* CONTROLS THROUGH 1 KOHM
* The run starts in lock with vctrl at mid-rail. Preset rises at 20 ns as at a ratio write, the gain level
* follows at 300 ns, and at closing preset falls at 800 ns and the gain level one reference cycle later, as
* the logic releases them. With the pump idle, every move of vctrl is the preset network's own.
vpreset preset_src 0 pwl(0 0 20n 0 20.02n {vdd} 800n {vdd} 800.02n 0)
vgaindn gain_dn_src 0 pwl(0 0 300n 0 300.02n {gain_dn*vdd} 802.5n {gain_dn*vdd} 802.52n 0)
vgainup gain_up_src 0 pwl(0 0 300n 0 300.02n {gain_up*vdd} 802.5n {gain_up*vdd} 802.52n 0)
Rpreset preset_src preset 1k
Rgainup gain_up_src gain_up 1k
Rgaindn gain_dn_src gain_dn 1k
Cpreset preset 0 10f
Cgainup gain_up 0 10f
Cgaindn gain_dn 0 10f

.control
set num_threads=1
tran 1p 920n 0 500p

* WRITE
meas tran vbn_lock find v(vbn) at=19.9n
meas tran vbpr_lock find v(vbpr) at=19.9n
meas tran vbn_write_max max v(vbn) from=20n to=120n
meas tran vbn_write_min min v(vbn) from=20n to=120n
meas tran vbpr_write_max max v(vbpr) from=20n to=120n
meas tran vbpr_write_min min v(vbpr) from=20n to=120n
meas tran vbn_write_end find v(vbn) at=120n
meas tran vbpr_write_end find v(vbpr) at=120n
meas tran sink_gate_wait find v(xlpf.sink_gate) at=270n
meas tran source_gate_wait find v(xlpf.source_gate) at=270n
meas tran sink_gate_end find v(xlpf.sink_gate) at=799n
meas tran source_gate_end find v(xlpf.source_gate) at=799n
let vbn_write_peak = max(abs(vbn_write_max-vbn_lock), abs(vbn_write_min-vbn_lock))*1e3
let vbpr_write_peak = max(abs(vbpr_write_max-vbpr_lock), abs(vbpr_write_min-vbpr_lock))*1e3
let vbn_write_move = (vbn_write_end-vbn_lock)*1e3
let vbpr_write_move = (vbpr_write_end-vbpr_lock)*1e3
let sink_gate_rest = (sink_gate_wait-sink_gate_end)*1e3
let source_gate_rest = (source_gate_wait-source_gate_end)*1e3

* CLOSING
meas tran v_before find v(vctrl) at=799.9n
meas tran v_1 find v(vctrl) at=801n
meas tran v_20 find v(vctrl) at=820n
meas tran d_before find v(xlpf.divider) at=799.9n
meas tran d_max max v(xlpf.divider) from=800n to=801n
meas tran vdump_before find v(vdump) at=799.9n
meas tran vdump_max max v(vdump) from=800n to=802n
meas tran vbn_before find v(vbn) at=799.9n
meas tran vbpr_before find v(vbpr) at=799.9n
meas tran vbn_close_max max v(vbn) from=800n to=900n
meas tran vbn_close_min min v(vbn) from=800n to=900n
meas tran vbpr_close_max max v(vbpr) from=800n to=900n
meas tran vbpr_close_min min v(vbpr) from=800n to=900n
meas tran vbn_close_end find v(vbn) at=900n
meas tran vbpr_close_end find v(vbpr) at=900n
let kick_1 = (v_1-v_before)*1e3
let kick_20 = (v_20-v_before)*1e3
let divider_rise = (d_max-d_before)*1e3
let vdump_rise = (vdump_max-vdump_before)*1e3
let vbn_dip = (vbn_before-vbn_close_min)*1e3
let vbn_close_peak = max(abs(vbn_close_max-vbn_before), abs(vbn_close_min-vbn_before))*1e3
let vbpr_close_peak = max(abs(vbpr_close_max-vbpr_before), abs(vbpr_close_min-vbpr_before))*1e3
let vbn_close_move = (vbn_close_end-vbn_before)*1e3
let vbpr_close_move = (vbpr_close_end-vbpr_before)*1e3

echo "write_vbn_peak_mv = $&vbn_write_peak"
echo "write_vbn_100ns_mv = $&vbn_write_move"
echo "write_vbpr_peak_mv = $&vbpr_write_peak"
echo "write_vbpr_100ns_mv = $&vbpr_write_move"
echo "write_sink_gate_250ns_mv = $&sink_gate_rest"
echo "write_source_gate_250ns_mv = $&source_gate_rest"
echo "closing_kick_1ns_mv = $&kick_1"
echo "closing_kick_20ns_mv = $&kick_20"
echo "closing_divider_rise_mv = $&divider_rise"
echo "closing_vdump_rise_mv = $&vdump_rise"
echo "closing_vbn_dip_mv = $&vbn_dip"
echo "closing_vbn_peak_mv = $&vbn_close_peak"
echo "closing_vbn_100ns_mv = $&vbn_close_move"
echo "closing_vbpr_peak_mv = $&vbpr_close_peak"
echo "closing_vbpr_100ns_mv = $&vbpr_close_move"
echo END_OF_RUN
.endc
.end
