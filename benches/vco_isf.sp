vco impulse sensitivity by charge kicks
.include header.spice
.include cells.spice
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
* The tracking path's own divider sets vtrack in reset, as in the tuning bench that the lock point comes from.
* At ff its level sits 0.9 mV above vdd/2, and a ring held at vdd/2 ran 0.22% slow, which walked the kicks over
* only 0.84 of a cycle. The pair's tail is off, and the block's supply does not ramp.
Vtrack_supply vdd_track 0 {vdd}
Vtrack_en track_en 0 0
Vtrack_bias track_vbn 0 0
Xtrack vctrl vtrack track_en track_vbn vdd_track 0 track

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

* CHARGE KICKS
* Triangles of kick_fc into p0, one every kick_period. The period is a little over four ring cycles, so the kicks
* walk through the cycle and the ring settles between them.
.param kick_peak={kick_fc*1e-15/kick_edge}
Ikick 0 p0 pulse(0 {kick_peak} {kick_start} {kick_edge} {kick_edge} 1f {kick_period})

.option method=trap
.tran 0.5p {kick_start+kicks*kick_period} 0 {step_max}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
meas tran vdd_v find v(vdd_ring) at=1n
meas tran vctrl_hold find v(vctrl) at=1n
echo "vdd_v = $&vdd_v"
echo "vctrl_hold = $&vctrl_hold"
echo END_OF_RUN
.endc
.end
