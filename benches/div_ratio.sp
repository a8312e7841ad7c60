Divider ratio and restart latency
.include header.spice
.include cells.spice
.include bench.spice

.param period={1n/fin_ghz}
.param bit2={floor(ratio/4)}
.param bit1={floor(ratio/2)-2*floor(ratio/4)}
.param bit0={ratio-2*floor(ratio/2)}
.param release={20*period}
.param tstop={release+14*8*period}
.csparam period={period}
.csparam release={release}
.csparam tstop={tstop}
.csparam nratio={ratio+4}
.csparam supply={vdd}

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vr0 ratio0 0 {vdd*bit0}
Vr1 ratio1 0 {vdd*bit1}
Vr2 ratio2 0 {vdd*bit2}
Vrs rs_src 0 pulse({vdd} 0 {release} 20p 20p 1 2)
Rrs rs_src restart 1k

* CLOCK
Vck ck_src 0 pulse(0 {vdd} {period/2} 15p 15p {period/2-15p} {period})
Rck ck_src clk 200

* DIVIDER AND ITS LOAD
Xdiv clk restart ratio0 ratio1 ratio2 fb vdd 0 div
Nl_p fbl fb vdd vdd pmos_rvt nfin=2
Nl_n fbl fb 0 0 nmos_rvt nfin=2
Cl fbl 0 0.3f
Cfb fb 0 2f

.option method=trap
* The dynamic nodes of the TSPC stages float at the operating point.
.option rshunt=1e9
.control
set num_threads=1
let tstep = period/50
if tstep > 3p
  let tstep = 3p
end
tran $&tstep $&tstop 0 $&tstep
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
meas tran t_clk1 when v(clk)=half rise=1 td=release
meas tran t_fb1 when v(fb)=half rise=1 td=release
let restart_edges = floor((t_fb1 - t_clk1)/period) + 1
let restart_delay_ps = (t_fb1 - t_clk1 - (restart_edges - 1)*period)/1p
meas tran t_start when v(fb)=half rise=3 td=release
meas tran t_stop when v(fb)=half rise=11 td=release
let div_ratio = (t_stop - t_start)/(8*period)
let worst = 0
let k = 3
while k < 11
  let k1 = k + 1
  meas tran ta when v(fb)=half rise=$&k td=release
  meas tran tb when v(fb)=half rise=$&k1 td=release
  let miss = abs((tb - ta)/period - nratio)
  if miss > worst
    let worst = miss
  end
  let k = k + 1
end
meas tran fb_rise_ps trig v(fb) val=$&low rise=4 td=release targ v(fb) val=$&high rise=4 td=release
meas tran t_low_start when v(fb)=half fall=3 td=release
meas tran t_low_stop when v(fb)=half rise=4 td=release
let from_low = t_low_start + period/2
let to_low = t_low_stop - period/2
meas tran low_peak max v(fb) from=$&from_low to=$&to_low
meas tran high_start when v(fb)=half rise=4 td=release
meas tran high_stop when v(fb)=half fall=4 td=release
let from_high = high_start + period/2
let to_high = high_stop - period/2
meas tran high_dip min v(fb) from=$&from_high to=$&to_high
let fb_low_peak_mv = 1000*low_peak
let fb_high_dip_mv = 1000*(supply - high_dip)
echo "div_ratio = $&div_ratio"
echo "period_error_max = $&worst"
echo "restart_edges = $&restart_edges"
echo "restart_delay_ps = $&restart_delay_ps"
let fb_rise = fb_rise_ps/1p
echo "fb_rise_ps = $&fb_rise"
echo "fb_low_peak_mv = $&fb_low_peak_mv"
echo "fb_high_dip_mv = $&fb_high_dip_mv"
echo END_OF_RUN
.endc
.end
