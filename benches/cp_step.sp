cp replica loop step response
.include header.spice
.include cells.spice
.include bench.spice
.option method=trap abstol=1e-10

vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 cp_bias
xcp dn0 up1 dn0 up1 c0 c0 c0 c3 c3 c0 c0 vctrl vdump vbn vbp vbpr vdd 0 cp
vc0 c0 0 0
vc3 c3 0 {vdd}
vlow dn0 0 0
vhigh up1 0 {vdd}

* CONTROL VOLTAGE STEP OF 0.1 V
vstep vctrl_src 0 pwl(0 {vdd/2} 10n {vdd/2} 10.2n {vdd/2+0.1} 150n {vdd/2+0.1} 150.2n {vdd/2-0.1})
Rsrc vctrl_src vctrl 100

.control
set num_threads=1
tran 10p 300n 0 50p
meas tran vbpr_start find v(vbpr) at=9n
meas tran vbpr_end find v(vbpr) at=148n
meas tran replica_low find v(xcp.replica) at=148n
meas tran dump_low find v(vdump) at=148n
meas tran replica_high find v(xcp.replica) at=298n
meas tran dump_high find v(vdump) at=298n
let deviation = abs(v(vbpr)-vbpr_end)
meas tran t_settle when deviation=0.001 fall=last from=10n to=148n
let settle = (t_settle-10.2e-9)*1e9
meas tran ctrl_low find v(vctrl) at=148n
meas tran ctrl_high find v(vctrl) at=298n
let err_a = (replica_low-ctrl_low)*1e3
let err_b = (replica_high-ctrl_high)*1e3
let dump_a = (dump_low-ctrl_low)*1e3
let dump_b = (dump_high-ctrl_high)*1e3
echo "replica_settle_ns = $&settle"
echo "replica_error_up_mv = $&err_a"
echo "replica_error_dn_mv = $&err_b"
echo "dump_offset_up_mv = $&dump_a"
echo "dump_offset_dn_mv = $&dump_b"
echo END_OF_RUN
.endc
.end
