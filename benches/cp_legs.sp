cp leg currents from a supply ramp
.include header.spice
.include cells.spice
.include bench.spice
.option method=trap abstol=1e-10
.param bit0={vdd*(floor(code/1)-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*(floor(code/8)-2*floor(code/16))}
.param bit4={vdd*(floor(code/16)-2*floor(code/32))}
.param bit5={vdd*(floor(code/32)-2*floor(code/64))}
.param bit6={vdd*(floor(code/64)-2*floor(code/128))}

* SUPPLY RAMP
* The pump starts from a ramp because its operating point does not converge at ff for every code.
* The bias takes up to 1.5 us to start from the ramp, so UP is read after 3 us.
* A 1 ns ramp stalled the time step on the bias start node at ff with the wire loads doubled, and a 10 ns ramp
* stalled there with the per-leg pump at tt, so the ramp takes 100 ns.
vdd vdd 0 pwl(0 0 100n {vdd})

* UP, THEN DN, AT VCTRL_V
* vctrl then moves to the window's bottom with DN still on and to its top with UP on, so both ends give both
* currents without a second start-up. Each end's reading follows 350 ns of settling.
vctrl vctrl 0 pwl(0 0 100n {vctrl_v} 3400n {vctrl_v} 3401n {bottom_v} 4200n {bottom_v} 4201n {top_v})
vup up 0 pwl(0 0 1n {vdd} 3000n {vdd} 3000.05n 0 3800n 0 3800.05n {vdd} 4600n {vdd} 4600.05n 0)
vupb upb 0 pwl(0 0 3000n 0 3000.05n {vdd} 3800n {vdd} 3800.05n 0 4600n 0 4600.05n {vdd})
vdn dn 0 pwl(0 0 3000n 0 3000.05n {vdd} 3800n {vdd} 3800.05n 0 4600n 0 4600.05n {vdd})
vdnb dnb 0 pwl(0 0 1n {vdd} 3000n {vdd} 3000.05n 0 3800n 0 3800.05n {vdd} 4600n {vdd} 4600.05n 0)
vc0 c0 0 pwl(0 0 1n {bit0})
vc1 c1 0 pwl(0 0 1n {bit1})
vc2 c2 0 pwl(0 0 1n {bit2})
vc3 c3 0 pwl(0 0 1n {bit3})
vc4 c4 0 pwl(0 0 1n {bit4})
vc5 c5 0 pwl(0 0 1n {bit5})
vc6 c6 0 pwl(0 0 1n {bit6})
xbias vbn vbp vdd 0 cp_bias
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 c6 vctrl vdump vbn vbp vbpr vdd 0 cp

.control
set num_threads=1
tran 100p 5000n 0 1n uic
meas tran i_up avg i(vctrl) from=2950n to=3000n
meas tran i_dn avg i(vctrl) from=3350n to=3400n
meas tran i_up_early avg i(vctrl) from=2900n to=2950n
meas tran i_dn_bottom avg i(vctrl) from=3750n to=3800n
meas tran i_dn_bottom_early avg i(vctrl) from=3700n to=3750n
meas tran i_up_bottom avg i(vctrl) from=4150n to=4200n
meas tran i_up_bottom_early avg i(vctrl) from=4100n to=4150n
meas tran i_up_top avg i(vctrl) from=4550n to=4600n
meas tran i_up_top_early avg i(vctrl) from=4500n to=4550n
meas tran i_dn_top avg i(vctrl) from=4950n to=5000n
meas tran i_dn_top_early avg i(vctrl) from=4900n to=4950n
let iup_ua = i_up*1e6
let idn_ua = -i_dn*1e6
let drift_pct = 100*(i_up - i_up_early)/i_up
let iup_bottom_ua = i_up_bottom*1e6
let idn_bottom_ua = -i_dn_bottom*1e6
let iup_top_ua = i_up_top*1e6
let idn_top_ua = -i_dn_top*1e6
let up_bottom_drift_pct = 100*(i_up_bottom - i_up_bottom_early)/i_up_bottom
let dn_bottom_drift_pct = 100*(i_dn_bottom - i_dn_bottom_early)/i_dn_bottom
let up_top_drift_pct = 100*(i_up_top - i_up_top_early)/i_up_top
let dn_top_drift_pct = 100*(i_dn_top - i_dn_top_early)/i_dn_top
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "up_drift_pct = $&drift_pct"
echo "iup_bottom_ua = $&iup_bottom_ua"
echo "idn_bottom_ua = $&idn_bottom_ua"
echo "iup_top_ua = $&iup_top_ua"
echo "idn_top_ua = $&idn_top_ua"
echo "up_bottom_drift_pct = $&up_bottom_drift_pct"
echo "dn_bottom_drift_pct = $&dn_bottom_drift_pct"
echo "up_top_drift_pct = $&up_top_drift_pct"
echo "dn_top_drift_pct = $&dn_top_drift_pct"
echo END_OF_RUN
.endc
.end
