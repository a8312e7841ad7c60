ring and phase buffers at 3.2 GHz over mismatch seeds
* The seed option goes ahead of the header's, because ngspice keeps the first seed option it meets.
.include seed.spice
.include header.spice
.include cells.spice
.param mismatch=1
.include bench.spice
.include spine_stage.sp

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vspine vdd_spine 0 {vdd}

* LATCHED PATTERN
* The ring starts from the latched 0,1,0,1 pattern, which cuts its settling to a few cycles.
.ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd} v(p4)=0 v(p5)={vdd} v(p6)=0 v(p7)={vdd}

* CONTROL AND BAND
Vctrl vctrl_src 0 {vctrl_v}
Rctrl vctrl_src vctrl {1.3k*res_scale}
Cctrl vctrl 0 {2.2p*cap_scale}

* TRACKING INPUT
* The tracking path's own reset sets vtrack, as in the IP while track_en is low and in the tuning bench. Held
* at vdd/2 by a source instead, the ring would run off the frequency that its fit gives. The pair's tail is off.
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

* A 1 GOhm shunt on every node lets the first time step converge, as in the lock decks. Without a shunt seed 26
* at ss failed there, at the divider buffer's nodes, once the ring had its tracking device, and with 1 TOhm seeds
* 15 and 25 at ff still did. It draws under 1 nA a node.
.option method=trap rshunt=1e9
* The step limit gives 200 steps a cycle at 3.2 GHz. The first 1.5 ns are not stored.
.tran 1p 4.8n 1.5n 1.5625p

.control
set num_threads=1
run
wrdata phases_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)
echo END_OF_RUN
.endc
.end
