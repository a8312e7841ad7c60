vco tuning point
.include header.spice
.include cells.spice
* A vtrack_v below zero leaves vtrack to the tracking path in reset, as in the IP while track_en is low.
.param vtrack_v=-1
.include bench.spice
.include spine_stage.sp

* SUPPLIES
* Each group has its own source so that its power can be read apart. Every rail ramps from zero, so the ring starts from rest.
Vring vdd_ring 0 pwl(0 0 100p {vdd})
Vbuf vdd_buf 0 pwl(0 0 100p {vdd})
Vdiv vdd_div 0 pwl(0 0 100p {vdd})
Vspine vdd_spine 0 pwl(0 0 100p {vdd})

* CONTROL AND BAND
Vctrl vctrl_src 0 {vctrl_v}
Rctrl vctrl_src vctrl {1.3k*res_scale}
Cctrl vctrl 0 {2.2p*cap_scale}

* TRACKING INPUT
* In reset the tracking path's own divider sets vtrack, because its level is off vdd/2 by -3.4 mV at ss and
* +0.9 mV at ff, which moves the ring by 0.9% at ss. A given vtrack_v is held through about the reset path's
* resistance, and the block is then unpowered and cut off from vtrack, because with it powered the operating
* point failed at ss cooled to -40 C with vtrack held low. The pair's tail is off, since its output moves vtrack
* by under 40 uV. The block's supply does not ramp, because the reset takes about 250 ns to settle vtrack from zero.
.param track_reset={vtrack_v < 0 ? 1 : 0}
Vtrack_supply vdd_track 0 {track_reset*vdd}
Vtrack_en track_en 0 0
Vtrack_bias track_vbn 0 0
Xtrack vctrl track_out track_en track_vbn vdd_track 0 track
Rtrack_out track_out vtrack {track_reset > 0 ? 1m : 1e12}
Vtrack vtrack_src 0 {max(vtrack_v, 0)}
Rtrack vtrack_src vtrack {track_reset > 0 ? 1e12 : 1.6k*res_scale}

.param bit0={floor(band/1)-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
Vb0 band0 0 {bit0*vdd}
Vb1 band1 0 {bit1*vdd}
Vb2 band2 0 {bit2*vdd}
Vb3 band3 0 {bit3*vdd}

* RING
Xvco vctrl vtrack band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vdd_ring 0 vco

* TOP-LEVEL WIRE
* The top level puts wire_cap on each ring node, and without it the ring ran 0.57% fast against the whole deck at tt.
Cw_p0 p0 0 {wire_cap*wire_scale}
Cw_p1 p1 0 {wire_cap*wire_scale}
Cw_p2 p2 0 {wire_cap*wire_scale}
Cw_p3 p3 0 {wire_cap*wire_scale}
Cw_p4 p4 0 {wire_cap*wire_scale}
Cw_p5 p5 0 {wire_cap*wire_scale}
Cw_p6 p6 0 {wire_cap*wire_scale}
Cw_p7 p7 0 {wire_cap*wire_scale}

* PHASE BUFFERS AND SPINE
Xbuf0 p0 ck0 vdd_buf 0 phase_buf
Xbuf1 p1 ck1 vdd_buf 0 phase_buf
Xbuf2 p2 ck2 vdd_buf 0 phase_buf
Xbuf3 p3 ck3 vdd_buf 0 phase_buf
Xbuf4 p4 ck4 vdd_buf 0 phase_buf
Xbuf5 p5 ck5 vdd_buf 0 phase_buf
Xbuf6 p6 ck6 vdd_buf 0 phase_buf
Xbuf7 p7 ck7 vdd_buf 0 phase_buf
Xspine0 ck0 sp0 vdd_spine 0 spine_stage
Xspine1 ck1 sp1 vdd_spine 0 spine_stage
Xspine2 ck2 sp2 vdd_spine 0 spine_stage
Xspine3 ck3 sp3 vdd_spine 0 spine_stage
Xspine4 ck4 sp4 vdd_spine 0 spine_stage
Xspine5 ck5 sp5 vdd_spine 0 spine_stage
Xspine6 ck6 sp6 vdd_spine 0 spine_stage
Xspine7 ck7 sp7 vdd_spine 0 spine_stage

* DIVIDER BUFFER AND DUMMIES
* The prescaler clock input is stood in for by an inverter of four gate fins and 1 fF of wire.
* Its output needs a capacitor too, because a node of drains alone stalls the time step.
Xdivbuf p0 divck vdd_div 0 divbuf
Xdummy1 p1 vdd_div 0 divbuf_load
Xdummy2 p2 vdd_div 0 divbuf_load
Xdummy3 p3 vdd_div 0 divbuf_load
Xdummy4 p4 vdd_div 0 divbuf_load
Xdummy5 p5 vdd_div 0 divbuf_load
Xdummy6 p6 vdd_div 0 divbuf_load
Xdummy7 p7 vdd_div 0 divbuf_load
Nmpre_p pre divck vdd_div vdd_div pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ prescaler clock gate
Nmpre_n pre divck 0 0 nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ prescaler clock gate
Cpre_wire divck 0 {1f*cap_scale}
Cpre_out pre 0 {1f*cap_scale}

.option method=trap
.tran 1p 12n 0 4p

.control
set num_threads=1
* TIMED EDGES
* Two periods are timed at ck0 and at p0 from the first rising edge after 2 ns. A rising edge just after td is
* misplaced before td by the measure, so such an edge is skipped.
* The run stops once both have their edges, by 12 ns for band 15 at ss at 0.2 V. A pause moves the step grid,
* which alone moved a two-period reading of band 0 by 0.04%, so the first pause waits until 4 ns, when every
* point above about 1.5 GHz has been timed. Later pauses come every 100 ps.
* An edge whose samples straddle td is left out of the count, since the measure counts it in some runs only.
stop when time > 4n
run
meas tran vdd_v find v(vdd_ring) at=1n
let half = vdd_v/2
let ck0_skip = 0
let p0_skip = 0
let waiting = 1
while waiting > 0
  let last = length(time) - 1
  let previous = last - 1
  let late = time[0,$&previous] ge 2n
  let ck0_up = v(ck0) gt half
  let p0_up = v(p0) gt half
  let ck0_rises = late * ck0_up[1,$&last] * (1 - ck0_up[0,$&previous])
  let p0_rises = late * p0_up[1,$&last] * (1 - p0_up[0,$&previous])
  let ck0_count = mean(ck0_rises)*length(ck0_rises)
  let p0_count = mean(p0_rises)*length(p0_rises)
  if ck0_count ge 1
    meas tran ck0_first when v(ck0)=half rise=1 td=2n
    let ck0_skip = ck0_first lt 2n
  end
  if p0_count ge 1
    meas tran p0_first when v(p0)=half rise=1 td=2n
    let p0_skip = p0_first lt 2n
  end
  let waiting = (ck0_count lt 3 + ck0_skip) + (p0_count lt 3 + p0_skip)
  let t_now = time[last]
  * a run that reaches 12 ns without its edges stops here, and its measures below fail
  if t_now ge 11.99n
    let waiting = 0
  end
  if waiting > 0
    delete all
    let t_next = t_now + 100p
    stop when time > $&t_next
    resume
  end
end

* FREQUENCY
let ck0_start = 1 + ck0_skip
let ck0_end = 3 + ck0_skip
let p0_start = 1 + p0_skip
let p0_end = 3 + p0_skip
meas tran t_first when v(ck0)=half rise=1
meas tran t_start when v(ck0)=half rise=$&ck0_start td=2n
meas tran t_end when v(ck0)=half rise=$&ck0_end td=2n
meas tran tp_start when v(p0)=half rise=$&p0_start td=2n
meas tran tp_end when v(p0)=half rise=$&p0_end td=2n
let f_ghz = 2/(t_end - t_start)/1e9
let f_p0_ghz = 2/(tp_end - tp_start)/1e9

* POWER AND SWING OVER THE TIMED PERIODS
meas tran i_ring avg i(Vring) from=$&t_start to=$&t_end
meas tran i_buf avg i(Vbuf) from=$&t_start to=$&t_end
meas tran i_div avg i(Vdiv) from=$&t_start to=$&t_end
meas tran i_spine avg i(Vspine) from=$&t_start to=$&t_end
meas tran ck0_hi max v(ck0) from=$&t_start to=$&t_end
meas tran ck0_lo min v(ck0) from=$&t_start to=$&t_end
meas tran p0_hi max v(p0) from=$&tp_start to=$&tp_end
meas tran p0_lo min v(p0) from=$&tp_start to=$&tp_end
let p_ring_mw = -i_ring*vdd_v*1e3
let p_buf_mw = -i_buf*vdd_v*1e3
let p_div_mw = -i_div*vdd_v*1e3
let p_spine_mw = -i_spine*vdd_v*1e3
let start_ns = t_first*1e9
let swing_ck0_v = ck0_hi - ck0_lo
let swing_p0_v = p0_hi - p0_lo
let stop_ns = t_now*1e9
echo "f_ghz = $&f_ghz"
echo "f_p0_ghz = $&f_p0_ghz"
echo "p_ring_mw = $&p_ring_mw"
echo "p_buf_mw = $&p_buf_mw"
echo "p_div_mw = $&p_div_mw"
echo "p_spine_mw = $&p_spine_mw"
echo "start_ns = $&start_ns"
echo "swing_ck0_v = $&swing_ck0_v"
echo "swing_p0_v = $&swing_p0_v"
echo "stop_ns = $&stop_ns"
echo END_OF_RUN
.endc
.end
