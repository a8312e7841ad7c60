cp pulses into the loop filter
.include header.spice
.include cells.spice
.include bench.spice
.option method=trap abstol=1e-10
.param up_ps=140 dn_ps=100

vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 cp_bias
xcp up upb dn dnb c0 c0 c0 c3 c3 c0 c0 vctrl vdump vbn vbp vbpr vdd 0 cp
xlpf vctrl vdump 0 0 0 vbn vbpr vdd 0 lpf
Cvco vctrl 0 {20f*cap_scale}
vc0 c0 0 0
vc3 c3 0 {vdd}

* PFD-LIKE PULSES AT 400 MHZ THROUGH 100 OHM
vup up_src 0 pulse(0 {vdd} 1n 20p 20p {up_ps*1p} 2.5n)
vupb upb_src 0 pulse({vdd} 0 1n 20p 20p {up_ps*1p} 2.5n)
vdn dn_src 0 pulse(0 {vdd} 1n 20p 20p {dn_ps*1p} 2.5n)
vdnb dnb_src 0 pulse({vdd} 0 1n 20p 20p {dn_ps*1p} 2.5n)
Rup up_src up 100
Rupb upb_src upb 100
Rdn dn_src dn 100
Rdnb dnb_src dnb 100

.control
set num_threads=1
tran 2p 101n 0 10p
let gap = abs(v(vdump)-v(vctrl))*1e3
meas tran dump_gap_max_mv max gap from=76n to=101n
meas tran ctrl_a find v(xlpf.zero) at=76n
meas tran ctrl_b find v(xlpf.zero) at=101n
let step = (ctrl_b-ctrl_a)/10*1e6
let gap_max = dump_gap_max_mv
echo "zero_step_uv = $&step"
echo "dump_gap_mv = $&gap_max"
echo END_OF_RUN
.endc
.end
