PFD transfer, reset pulse and skew
.include header.spice
.include cells.spice
.include bench.spice

.param tref=2.5n
.param start=1n
.param enable_time={start+2*tref-tref/2}
.param window={start+4*tref-tref/2}
.param tstop={start+5*tref-tref/4}
.csparam supply={vdd}
.csparam enable_time={enable_time}
.csparam window={window}
.csparam tstop={tstop}
.csparam phase={phase_ps*1p}

* SUPPLIES
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Ven en_src 0 pulse(0 {vdd} {enable_time} 20p 20p 1 2)
Ren en_src en 1k

* REFERENCE AND FEEDBACK
* Both go through a reference buffer so that phase_ps is the phase at the PFD pins.
Vref ref_src 0 pulse(0 {vdd} {start} 30p 30p {tref/2-30p} {tref})
Rref ref_src ref_in 100
Xref ref_in ref vdd 0 refbuf
Vfb fb_src 0 pulse(0 {vdd} {start+phase_ps*1p} 30p 30p {tref/2-30p} {tref})
Rfb fb_src fb_in 100
Xfb fb_in fb vdd 0 refbuf
Cref ref 0 2f
Cfb fb 0 2f

* PUMP BIAS
Xbias vbn vbp vdd 0 cp_bias
Cw_vbn vbn 0 {wire_cap*wire_scale}

Xpfd ref fb en vbn up upb dn dnb vdd 0 pfd

* PUMP SWITCH GATES
Nup_n mid up mid 0 nmos_slvt nfin={load_fins/2}
Nup_p mid up mid vdd pmos_slvt nfin={load_fins/2}
Nupb_n mid upb mid 0 nmos_slvt nfin={load_fins/2}
Nupb_p mid upb mid vdd pmos_slvt nfin={load_fins/2}
Ndn_n mid dn mid 0 nmos_slvt nfin={load_fins/2}
Ndn_p mid dn mid vdd pmos_slvt nfin={load_fins/2}
Ndnb_n mid dnb mid 0 nmos_slvt nfin={load_fins/2}
Ndnb_p mid dnb mid vdd pmos_slvt nfin={load_fins/2}

.option method=trap
* Leakage at -40 C is too small to fix every node at the operating point.
.option rshunt=1e9
.control
set num_threads=1
tran 1p $&tstop 0 1p
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

meas tran hold_up max v(up) from=1.2n to=$&enable_time
meas tran hold_dn max v(dn) from=1.2n to=$&enable_time
meas tran t_ref when v(ref)=half rise=1 td=window
meas tran t_fb when v(fb)=half rise=1 td=window
meas tran t_up_r when v(up)=half rise=1 td=window
meas tran t_up_f when v(up)=half fall=1 td=window
meas tran t_dn_r when v(dn)=half rise=1 td=window
meas tran t_dn_f when v(dn)=half fall=1 td=window
meas tran t_upb_f when v(upb)=half fall=1 td=window
meas tran t_upb_r when v(upb)=half rise=1 td=window
meas tran t_dnb_f when v(dnb)=half fall=1 td=window
meas tran t_dnb_r when v(dnb)=half rise=1 td=window
meas tran up_peak max v(up) from=$&window to=$&tstop
meas tran dn_peak max v(dn) from=$&window to=$&tstop
meas tran upb_low min v(upb) from=$&window to=$&tstop
meas tran dnb_low min v(dnb) from=$&window to=$&tstop
meas tran up_rise trig v(up) val=$&low rise=1 td=window targ v(up) val=$&high rise=1 td=window
meas tran up_fall trig v(up) val=$&high fall=1 td=window targ v(up) val=$&low fall=1 td=window
meas tran upb_fall trig v(upb) val=$&high fall=1 td=window targ v(upb) val=$&low fall=1 td=window
meas tran dn_rise trig v(dn) val=$&low rise=1 td=window targ v(dn) val=$&high rise=1 td=window

let phase_pin_ps = (t_fb - t_ref)/1p
let up_width_ps = (t_up_f - t_up_r)/1p
let dn_width_ps = (t_dn_f - t_dn_r)/1p
let net_width_ps = up_width_ps - dn_width_ps
if dn_width_ps < up_width_ps
  let reset_pulse_ps = dn_width_ps
else
  let reset_pulse_ps = up_width_ps
end
let skew_ps = (t_dn_r - t_up_r)/1p - phase_pin_ps
let fall_skew_ps = (t_dn_f - t_up_f)/1p
let up_align_ps = (t_upb_f - t_up_r)/1p
let up_align_fall_ps = (t_upb_r - t_up_f)/1p
let dn_align_ps = (t_dnb_f - t_dn_r)/1p
let dn_align_fall_ps = (t_dnb_r - t_dn_f)/1p
let ref_to_up_ps = (t_up_r - t_ref)/1p
let up_rise_ps = up_rise/1p
let up_fall_ps = up_fall/1p
let upb_fall_ps = upb_fall/1p
let dn_rise_ps = dn_rise/1p
let hold_mv = 1000*max(hold_up, hold_dn)
* the lagging output's pulse is the shorter one, so the least swing of the four lines is its swing
let pulse_swing_pct = 100*min(min(up_peak, dn_peak), supply - max(upb_low, dnb_low))/supply
echo "phase_pin_ps = $&phase_pin_ps"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "net_width_ps = $&net_width_ps"
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "skew_ps = $&skew_ps"
echo "fall_skew_ps = $&fall_skew_ps"
echo "up_align_ps = $&up_align_ps"
echo "up_align_fall_ps = $&up_align_fall_ps"
echo "dn_align_ps = $&dn_align_ps"
echo "dn_align_fall_ps = $&dn_align_fall_ps"
echo "ref_to_up_ps = $&ref_to_up_ps"
echo "up_rise_ps = $&up_rise_ps"
echo "up_fall_ps = $&up_fall_ps"
echo "upb_fall_ps = $&upb_fall_ps"
echo "dn_rise_ps = $&dn_rise_ps"
echo "hold_mv = $&hold_mv"
echo "pulse_swing_pct = $&pulse_swing_pct"
echo END_OF_RUN
.endc
.end
