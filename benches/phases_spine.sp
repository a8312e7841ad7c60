ring, phase buffers and divider at one ratio into the clock-spine stages
.include header.spice
.include cells.spice
.param vtrack_v={vdd/2}
.include bench.spice
.include spine_stage.sp

.param bit0={floor(band/1)-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param ratio_bit0={floor((ratio-4)/1)-2*floor((ratio-4)/2)}
.param ratio_bit1={floor((ratio-4)/2)-2*floor((ratio-4)/4)}
.param ratio_bit2={floor((ratio-4)/4)}

* SUPPLIES
* Each block group has its own source, so that its power is read alone. The spine stages and the
* loads on fb are the bench's and draw from vbench.
Vring vdd_ring 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vbench vbench 0 {vdd}

* LATCHED PATTERN
* The ring starts from the latched 0,1,0,1 pattern, which cuts its settling to a few cycles.
.ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd} v(p4)=0 v(p5)={vdd} v(p6)=0 v(p7)={vdd}

* CONTROL AND BAND
Vctrl vctrl_src 0 {vctrl_v}
Rctrl vctrl_src vctrl {1.3k*res_scale}
Cctrl vctrl 0 {2.2p*cap_scale}

* TRACKING INPUT
* Held at the tracking path's reset level through its capacitor and about the resistance of its reset path.
Vtrack vtrack_src 0 {vtrack_v}
Rtrack vtrack_src vtrack {1.6k*res_scale}
Ctrack vtrack 0 {18p*cap_scale}

Vb0 band0_src 0 {bit0*vdd}
Vb1 band1_src 0 {bit1*vdd}
Vb2 band2_src 0 {bit2*vdd}
Vb3 band3_src 0 {bit3*vdd}
Rb0 band0_src band0 1k
Rb1 band1_src band1 1k
Rb2 band2_src band2 1k
Rb3 band3_src band3 1k
Cb0 band0 0 10f
Cb1 band1 0 10f
Cb2 band2 0 10f
Cb3 band3 0 10f

* RATIO AND RESTART
Vr0 ratio0_src 0 {ratio_bit0*vdd}
Vr1 ratio1_src 0 {ratio_bit1*vdd}
Vr2 ratio2_src 0 {ratio_bit2*vdd}
Rr0 ratio0_src ratio0 1k
Rr1 ratio1_src ratio1 1k
Rr2 ratio2_src ratio2 1k
Cr0 ratio0 0 10f
Cr1 ratio1 0 10f
Cr2 ratio2 0 10f
Vrestart restart_src 0 PWL(0 {vdd} {t_restart} {vdd} {t_restart+20p} 0)
Rrestart restart_src restart 1k
Crestart restart 0 10f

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
Cw_divclk divclk 0 {wire_cap*wire_scale}

* PHASE BUFFERS AND SPINE
Xbuf0 p0 ck0 vdd_buf 0 phase_buf
Xbuf1 p1 ck1 vdd_buf 0 phase_buf
Xbuf2 p2 ck2 vdd_buf 0 phase_buf
Xbuf3 p3 ck3 vdd_buf 0 phase_buf
Xbuf4 p4 ck4 vdd_buf 0 phase_buf
Xbuf5 p5 ck5 vdd_buf 0 phase_buf
Xbuf6 p6 ck6 vdd_buf 0 phase_buf
Xbuf7 p7 ck7 vdd_buf 0 phase_buf
Xspine0 ck0 sp0 vbench 0 spine_stage
Xspine1 ck1 sp1 vbench 0 spine_stage
Xspine2 ck2 sp2 vbench 0 spine_stage
Xspine3 ck3 sp3 vbench 0 spine_stage
Xspine4 ck4 sp4 vbench 0 spine_stage
Xspine5 ck5 sp5 vbench 0 spine_stage
Xspine6 ck6 sp6 vbench 0 spine_stage
Xspine7 ck7 sp7 vbench 0 spine_stage

* DIVIDER PATH
Xdivbuf p0 divclk vdd_div 0 divbuf
Xload1 p1 vdd_div 0 divbuf_load
Xload2 p2 vdd_div 0 divbuf_load
Xload3 p3 vdd_div 0 divbuf_load
Xload4 p4 vdd_div 0 divbuf_load
Xload5 p5 vdd_div 0 divbuf_load
Xload6 p6 vdd_div 0 divbuf_load
Xload7 p7 vdd_div 0 divbuf_load
Xdiv divclk restart ratio0 ratio1 ratio2 fb vdd_div 0 div

* LOADS ON FB
* A copy of the PFD's fb input inverter, and the logic's counter pin as the loop bench has it
Nfb_pfd_p fb_pfd fb vbench vbench pmos_rvt nfin=2
Nfb_pfd_n fb_pfd fb 0 0 nmos_rvt nfin=2
Cfb_pfd fb_pfd 0 {wire_cap*wire_scale}
Nfb_pin_p fb_pin fb vbench vbench pmos_rvt nfin=2
Nfb_pin_n fb_pin fb 0 0 nmos_rvt nfin=2
Cfb_pin fb_pin 0 0.5f
Cw_fb fb 0 {wire_cap*wire_scale}

* The dynamic nodes of the TSPC stages float at the operating point.
.option method=trap rshunt=1e9
.tran 1p {t_stop} {t_store} {t_step}

.control
set num_threads=1
run
wrdata phases_spine_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(fb) i(vring) i(vbuf) i(vdiv)
echo END_OF_RUN
.endc
.end
