Reference buffer edges into the PFD and the logic
.include header.spice
.include cells.spice
.include bench.spice

.param tref=2.5n
.param tstop={4*tref}
.csparam supply={vdd}
.csparam tstop={tstop}

Vdd vdd 0 {vdd}
Ven en 0 0
Vfb fb 0 0

* REFERENCE SOURCE
Vref ref_src 0 pulse(0 {vdd} {tref/2} 30p 30p {tref/2-30p} {tref})
Rref ref_src ref_in 100
Xbuf ref_in ref vdd 0 refbuf

* PFD INPUT AND LOGIC CLOCK PIN
Xbias vbn vbp vdd 0 cp_bias
Cw_vbn vbn 0 {wire_cap*wire_scale}
Xpfd ref fb en vbn up upb dn dnb vdd 0 pfd
Cclock ref 0 2f

.option method=trap
.option rshunt=1e9
.control
set num_threads=1
tran 1p $&tstop 0 1p
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
meas tran rise trig v(ref) val=$&low rise=2 targ v(ref) val=$&high rise=2
meas tran fall trig v(ref) val=$&high fall=2 targ v(ref) val=$&low fall=2
meas tran t_in_r when v(ref_in)=half rise=2
meas tran t_out_r when v(ref)=half rise=2
meas tran t_in_f when v(ref_in)=half fall=2
meas tran t_out_f when v(ref)=half fall=2
let ref_rise_ps = rise/1p
let ref_fall_ps = fall/1p
let delay_rise_ps = (t_out_r - t_in_r)/1p
let delay_fall_ps = (t_out_f - t_in_f)/1p
echo "ref_rise_ps = $&ref_rise_ps"
echo "ref_fall_ps = $&ref_fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo END_OF_RUN
.endc
.end
