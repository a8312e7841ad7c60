edeclk whole transistor deck with the loop open and the filter held
.include header.spice
.include cells.spice
.include top.spice
.include spine_stage.sp
.include bench.spice

.csparam supply={vdd}
.csparam t_stop={t_stop}

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCE
Vref ref_src 0 PULSE(0 {vdd} 200p 30p 30p {1.25n-30p} 2.5n)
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
Vratio0 ratio0 0 0
Vratio1 ratio1 0 0
Vratio2 ratio2 0 {vdd}

* SEQUENCE
* The PFD stays off and the divider in restart, so the filter holds its start and the ring runs free.
Vpreset preset 0 0
Vgain_up gain_up 0 0
Vgain_dn gain_dn 0 0
Vtrack_en track_en 0 0
Vrestart restart 0 {vdd}
Vpfd_en pfd_en 0 0

* DEVICE UNDER TEST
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

* HELD STATE
.ic v(xdut.vbn)={ic_vbn} v(xdut.vbp)={ic_vbp} v(xdut.vbpr)={ic_vbpr} v(xdut.vdump)={ic_vctrl}
.ic v(xdut.vctrl)={ic_vctrl} v(xdut.xlpf.zero)={ic_vctrl} v(xdut.xlpf.divider)={ic_vctrl}
.ic v(xdut.xbias.core_gate)={ic_bias_core_gate} v(xdut.xbias.src)={ic_bias_src} v(xdut.xbias.mirror_source)={ic_bias_mirror_source} v(xdut.xbias.diode_source)={ic_bias_diode_source} v(xdut.xbias.start)={ic_bias_start}
.ic v(xdut.xcp.xfollow.load_n)={ic_follow_load_n} v(xdut.xcp.xfollow.tail_n)={ic_follow_tail_n} v(xdut.xcp.xfollow.load_p)={ic_follow_load_p} v(xdut.xcp.xfollow.tail_p)={ic_follow_tail_p}

.option method=trap rshunt=1e9 abstol=1e-10 vntol=1e-5
.tran 1p {t_stop} 0 4p

.control
set num_threads=1
save v(ck0) v(xdut.p0) v(xdut.vctrl) v(xdut.vtrack) v(xdut.xtrack.reset) v(xdut.xvco.xstage0.tail) v(vdd)
run
let half = supply/2
wrdata open_wave.txt v(ck0) v(xdut.vctrl) v(xdut.vtrack) v(xdut.xtrack.reset) v(xdut.xvco.xstage0.tail)
meas tran vtrack_start find v(xdut.vtrack) at=0
meas tran reset_start find v(xdut.xtrack.reset) at=0
meas tran tail_start find v(xdut.xvco.xstage0.tail) at=0
echo "vtrack_start = $&vtrack_start"
echo "reset_start = $&reset_start"
echo "tail_start = $&tail_start"
echo END_OF_RUN
.endc
.end
