lpf closing kick with the pump idle
.include header.spice
.include cells.spice
.include bench.spice
.option method=trap abstol=1e-10

vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 cp_bias
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 c6 vctrl vdump vbn vbp vbpr vdd 0 cp
xlpf vctrl vdump preset gain_up gain_dn vbn vbpr vdd 0 lpf
Cvco vctrl 0 {20f*cap_scale}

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
* Preset and the gain level fall together at 400 ns, as the logic releases them at closing, with the lock
* deck's pin wiring. With the pump idle, every move of vctrl after that is the preset network's own.
vpreset preset_src 0 pwl(0 {vdd} 400n {vdd} 400.02n 0)
vgaindn gain_dn_src 0 pwl(0 {gain_dn*vdd} 400n {gain_dn*vdd} 400.02n 0)
vgainup gain_up_src 0 pwl(0 {gain_up*vdd} 400n {gain_up*vdd} 400.02n 0)
Rpreset preset_src preset 1k
Rgainup gain_up_src gain_up 1k
Rgaindn gain_dn_src gain_dn 1k
Cpreset preset 0 10f
Cgainup gain_up 0 10f
Cgaindn gain_dn 0 10f

.control
set num_threads=1
tran 1p 420n 0 500p
meas tran v_before find v(vctrl) at=399.9n
meas tran v_1 find v(vctrl) at=401n
meas tran v_20 find v(vctrl) at=420n
meas tran d_before find v(xlpf.divider) at=399.9n
meas tran d_max max v(xlpf.divider) from=400n to=401n
meas tran vdump_before find v(vdump) at=399.9n
meas tran vdump_max max v(vdump) from=400n to=402n
meas tran vbn_before find v(vbn) at=399.9n
meas tran vbn_min min v(vbn) from=400n to=420n
let kick_1 = (v_1-v_before)*1e3
let kick_20 = (v_20-v_before)*1e3
let divider_rise = (d_max-d_before)*1e3
let vdump_rise = (vdump_max-vdump_before)*1e3
let vbn_dip = (vbn_before-vbn_min)*1e3
echo "closing_kick_1ns_mv = $&kick_1"
echo "closing_kick_20ns_mv = $&kick_20"
echo "closing_divider_rise_mv = $&divider_rise"
echo "closing_vdump_rise_mv = $&vdump_rise"
echo "closing_vbn_dip_mv = $&vbn_dip"
echo END_OF_RUN
.endc
.end
