edeclk whole transistor deck started in lock with a planted phase offset
.include header.spice
.include cells.spice
.include top.spice
.include spine_stage.sp
.include bench.spice

.csparam supply={vdd}
.csparam t_ref0={t_ref0}
.csparam t_probe={t_probe}
.csparam t_restart={t_restart}
.csparam lead={probe_lead}
.csparam offset={offset_s}
.csparam lock_point={lock_point_s}
.csparam pin_delay={pin_delay}
.csparam track_late={track_cycles_late}
.csparam track_early={track_cycles_early}

* SUPPLIES
* The spine stages and the logic-pin load have their own supply, so vdd carries the IP alone.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCE
* The reference runs through the hold, so the buffer's delay can be read, and restarts at the probe time
* with its first edge placed against the free-running fb.
Vref ref_src 0 PULSE(0 {vdd} {t_ref0-15p} 30p 30p {1.25n-30p} 2.5n)
Rref ref_src ref 100
Cref ref 0 20f

* STATIC CODES
Vband0 band0_src 0 {band_b0*vdd}
Vband1 band1_src 0 {band_b1*vdd}
Vband2 band2_src 0 {band_b2*vdd}
Vband3 band3_src 0 {band_b3*vdd}
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Rband3 band3_src band3 1k
Vcode0 code0_src 0 {code_b0*vdd}
Vcode1 code1_src 0 {code_b1*vdd}
Vcode2 code2_src 0 {code_b2*vdd}
Vcode3 code3_src 0 {code_b3*vdd}
Vcode4 code4_src 0 {code_b4*vdd}
Vcode5 code5_src 0 {code_b5*vdd}
Vcode6 code6_src 0 {code_b6*vdd}
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k
Rcode4 code4_src code4 1k
Rcode5 code5_src code5 1k
Rcode6 code6_src code6 1k
Vratio0 ratio0_src 0 {ratio_b0*vdd}
Vratio1 ratio1_src 0 {ratio_b1*vdd}
Vratio2 ratio2_src 0 {ratio_b2*vdd}
Rratio0 ratio0_src ratio0 1k
Rratio1 ratio1_src ratio1 1k
Rratio2 ratio2_src ratio2 1k

* PIN WIRING
Cband0 band0 0 10f
Cband1 band1 0 10f
Cband2 band2 0 10f
Cband3 band3 0 10f
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f
Ccode6 code6 0 10f
Cratio0 ratio0 0 10f
Cratio1 ratio1 0 10f
Cratio2 ratio2 0 10f

* SEQUENCE
* Preset and the gain steps stay low, so the filter holds the locked state it starts from. The divider runs from
* t_restart, and the PFD is enabled at the probe, in the last free fb period before the first new reference edge.
* track_en rises PIN_DELAY after closed reference edge track_late or track_early, as the planted step is late or
* early, counting the first compared edge as 0, or never when that count is 0.
Vpreset preset 0 0
Vgain_up gain_up 0 0
Vgain_dn gain_dn 0 0
Vtrack_en track_en_src 0 PWL(0 0 {2*t_stop} 0)
Rtrack_en track_en_src track_en 1k
Ctrack_en track_en 0 10f
Vrestart restart_src 0 PWL(0 {vdd} {t_restart} {vdd} {t_restart+20p} 0)
Vpfd_en pfd_en_src 0 PULSE(0 {vdd} {2*t_stop} 20p 20p 1 2)
Rrestart restart_src restart 1k
Rpfd_en pfd_en_src pfd_en 1k
Crestart restart 0 10f
Cpfd_en pfd_en 0 10f

* DEVICE UNDER TEST
* top.spice here is the copy of the top level that edeclk/settle.py writes, with a zero-volt source in the supply
* lead of each group of blocks.
Xdut vdd 0 ref ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb
+ ratio0 ratio1 ratio2 band0 band1 band2 band3
+ code0 code1 code2 code3 code4 code5 code6
+ pfd_en preset gain_up gain_dn restart track_en edeclk

* CLOCK-SPINE LOADS
Xspine0 ck0 spine0 vbench 0 spine_stage
Xspine1 ck1 spine1 vbench 0 spine_stage
Xspine2 ck2 spine2 vbench 0 spine_stage
Xspine3 ck3 spine3 vbench 0 spine_stage
Xspine4 ck4 spine4 vbench 0 spine_stage
Xspine5 ck5 spine5 vbench 0 spine_stage
Xspine6 ck6 spine6 vbench 0 spine_stage
Xspine7 ck7 spine7 vbench 0 spine_stage

* LOGIC PIN ON FB
Nfbn fb_pin fb 0 0 nmos_rvt nfin=2
Nfbp fb_pin fb vbench vbench pmos_rvt nfin=2
Cfb fb_pin 0 0.5f

* LOCKED STATE
* The operating point is found with bias and pump held at their preset state and the filter, dump and preset
* divider nodes at the locked control voltage of the settling run.
.ic v(xdut.vbn)={ic_vbn} v(xdut.vbp)={ic_vbp} v(xdut.vbpr)={ic_vbpr} v(xdut.vdump)={ic_vdump}
.ic v(xdut.vctrl)={ic_vctrl} v(xdut.xlpf.zero)={ic_zero} v(xdut.xlpf.divider)={ic_divider}
.ic v(xdut.xbias.core_gate)={ic_bias_core_gate} v(xdut.xbias.src)={ic_bias_src} v(xdut.xbias.mirror_source)={ic_bias_mirror_source} v(xdut.xbias.diode_source)={ic_bias_diode_source} v(xdut.xbias.start)={ic_bias_start}
.ic v(xdut.xcp.xfollow.load_n)={ic_follow_load_n} v(xdut.xcp.xfollow.tail_n)={ic_follow_tail_n} v(xdut.xcp.xfollow.load_p)={ic_follow_load_p} v(xdut.xcp.xfollow.tail_p)={ic_follow_tail_p}

* The step limit is the lock run's, a fiftieth of a ring period, and the loop bench repeats a run that
* stalls with 4 ps and then 3 ps. KLU took the whole deck from preset through the same time points and
* Newton iterations as Sparse with a tenth less CPU.
.option method=trap rshunt=1e9 abstol=1e-10 vntol=1e-5
.options klu
.tran 1p {t_stop} 0 {max_step}

.control
set num_threads=1
save v(xdut.refclk) v(fb) v(xdut.vctrl) v(xdut.xlpf.zero) vdd#branch v(ck0) v(xdut.vbn) v(xdut.vtrack)
* supply current of each block group, through the zero-volt sources of the top level's sensed copy
save i(v.xdut.vsense_ring) i(v.xdut.vsense_buffers) i(v.xdut.vsense_divider) i(v.xdut.vsense_refbuf)
save i(v.xdut.vsense_pfd) i(v.xdut.vsense_pump) i(v.xdut.vsense_track)
stop when time > $&t_probe
run
let half = supply/2

* FREE-RUNNING FB
* The fb period is timed from the first fb edge after the divider's release, and the next edges are placed from it.
meas tran fb_last when v(fb)=half rise=last
meas tran fb_first when v(fb)=half rise=1 td=$&t_restart
let periods = floor((fb_last - fb_first)/2.5n + 0.5)
let fb_period = (fb_last - fb_first)/periods

* REFERENCE BUFFER DELAY
meas tran ref_last when v(xdut.refclk)=half rise=last
let source_last = t_ref0 + floor((ref_last - t_ref0)/2.5n + 0.5)*2.5n
let refbuf_delay = ref_last - source_last

* PLANTED OFFSET
* The offset goes the way the free ring drifts, so that the drift alone would carry the error further out.
let planted = offset
if fb_period lt 2.5n
  let planted = -offset
end
let fb_next = fb_last + fb_period*ceil((t_probe + lead + lock_point + planted - fb_last)/fb_period)
let first_ref = fb_next - lock_point - planted
let t_close = first_ref - 1.5n
let td = first_ref - refbuf_delay - 15p
alter @vref[pulse] = [ 0 $&supply $&td 30p 30p 1.22n 2.5n ]
alter @vpfd_en[pulse] = [ 0 $&supply $&t_close 20p 20p 1 2 ]

* TRACKING RELEASE
let track_cycles = track_late
if planted lt 0
  let track_cycles = track_early
end
let t_track = 0
if track_cycles gt 0
  let t_track = first_ref - refbuf_delay + track_cycles*2.5n + pin_delay
  let t_track_end = t_track + 20p
  alter @vtrack_en[pwl] = [ 0 0 $&t_track 0 $&t_track_end $&supply ]
end
delete all
resume

rusage all
let free_period_ps = fb_period/1p
let refbuf_delay_ps = refbuf_delay/1p
let planted_ps = planted/1p
echo "free_period_ps = $&free_period_ps"
echo "refbuf_delay_ps = $&refbuf_delay_ps"
echo "planted_ps = $&planted_ps"
echo "first_ref = $&first_ref"
echo "t_close = $&t_close"
echo "track_cycles = $&track_cycles"
echo "t_track = $&t_track"
wrdata locked_wave.txt v(xdut.refclk) v(fb) v(xdut.vctrl) v(xdut.xlpf.zero) i(vdd) v(ck0) v(xdut.vbn)
+ v(xdut.vtrack) i(v.xdut.vsense_ring) i(v.xdut.vsense_buffers) i(v.xdut.vsense_divider) i(v.xdut.vsense_refbuf)
+ i(v.xdut.vsense_pfd) i(v.xdut.vsense_pump) i(v.xdut.vsense_track)
echo END_OF_RUN
.endc
.end
