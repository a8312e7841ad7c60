edeclk closed loop from preset codes and voltages
.include header.spice
.include cells.spice
.include top.spice
.include spine_stage.sp
.include bench.spice

* SUPPLIES
* The spine stages and the logic-pin load have their own supply, so vdd carries the IP alone.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCE
* 30 ps edges into the pad and wire capacitance of the reference input, crossing vdd/2 at t_ref0
Vref ref_src 0 PULSE(0 {vdd} {t_ref0-15p} 30p 30p {1.25n-30p} 2.5n)
Rref ref_src ref 100
Cref ref 0 20f

* CODES
Vband0 band0_src 0 {band_b0*vdd}
Vband1 band1_src 0 {band_b1*vdd}
Vband2 band2_src 0 {band_b2*vdd}
Vband3 band3_src 0 {band_b3*vdd}
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Rband3 band3_src band3 1k
Vcode0 code0_src 0 PWL(0 {start_code_b0*vdd} {t_code} {start_code_b0*vdd} {t_code+20p} {code_b0*vdd})
Vcode1 code1_src 0 PWL(0 {start_code_b1*vdd} {t_code} {start_code_b1*vdd} {t_code+20p} {code_b1*vdd})
Vcode2 code2_src 0 PWL(0 {start_code_b2*vdd} {t_code} {start_code_b2*vdd} {t_code+20p} {code_b2*vdd})
Vcode3 code3_src 0 PWL(0 {start_code_b3*vdd} {t_code} {start_code_b3*vdd} {t_code+20p} {code_b3*vdd})
Vcode4 code4_src 0 PWL(0 {start_code_b4*vdd} {t_code} {start_code_b4*vdd} {t_code+20p} {code_b4*vdd})
Vcode5 code5_src 0 PWL(0 {start_code_b5*vdd} {t_code} {start_code_b5*vdd} {t_code+20p} {code_b5*vdd})
Vcode6 code6_src 0 PWL(0 {start_code_b6*vdd} {t_code} {start_code_b6*vdd} {t_code+20p} {code_b6*vdd})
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
* Each driven pin carries 10 fF, so that no bench node is a stiff sub-picosecond RC under trap.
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
* The pins change PIN_DELAY after a reference edge, as the logic's. The run starts at the level of the last gain
* count with start_code, and presetting applies the code and the closing level at t_code. pfd_en rises a reference
* cycle before restart and preset fall together at t_release, and the gain level holds for one more reference
* cycle, to t_gain.
Vpreset preset_src 0 PWL(0 {vdd} {t_release} {vdd} {t_release+20p} 0)
Vrestart restart_src 0 PWL(0 {vdd} {t_release} {vdd} {t_release+20p} 0)
Vpfd_en pfd_en_src 0 PWL(0 0 {t_close} 0 {t_close+20p} {vdd})
Vgain_up gain_up_src 0 PWL(0 {start_gain_up*vdd} {t_code} {start_gain_up*vdd} {t_code+20p} {gain_up*vdd} {t_gain} {gain_up*vdd} {t_gain+20p} 0)
Vgain_dn gain_dn_src 0 PWL(0 {start_gain_dn*vdd} {t_code} {start_gain_dn*vdd} {t_code+20p} {gain_dn*vdd} {t_gain} {gain_dn*vdd} {t_gain+20p} 0)
Rpreset preset_src preset 1k
Rrestart restart_src restart 1k
Rpfd_en pfd_en_src pfd_en 1k
Rgain_up gain_up_src gain_up 1k
Rgain_dn gain_dn_src gain_dn 1k
Cpreset preset 0 10f
Crestart restart 0 10f
Cpfd_en pfd_en 0 10f
Cgain_up gain_up 0 10f
Cgain_dn gain_dn 0 10f

* TRACKING RELEASE
* track_en rises PIN_DELAY after the reference edge on which the logic raises locked, at t_track.
Vtrack_en track_en_src 0 PWL(0 0 {t_track} 0 {t_track+20p} {vdd})
Rtrack_en track_en_src track_en 1k
Ctrack_en track_en 0 10f

* DEVICE UNDER TEST
* top.spice here is the copy of the top level that edeclk/loop.py writes, with a zero-volt source in the supply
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

* START STATE
* The whole deck has no operating point that ngspice finds unaided, and the bias takes over a microsecond to
* start from a supply ramp. The operating point is therefore found with the bias, pump and filter held at the
* state that benches/loop_preset.sp settles without the ring, with start_code at the level of the last gain count.
* Under uic ngspice does not start the transistors' charges at the .ic voltages, and the first step threw the bias
* core's gate to near 0 V.
.ic v(xdut.vbn)={ic_vbn} v(xdut.vbp)={ic_vbp} v(xdut.vbpr)={ic_vbpr} v(xdut.vdump)={ic_vdump}
.ic v(xdut.vctrl)={ic_vctrl} v(xdut.xlpf.zero)={ic_zero} v(xdut.xlpf.divider)={ic_divider}
.ic v(xdut.xbias.core_gate)={ic_bias_core_gate} v(xdut.xbias.src)={ic_bias_src} v(xdut.xbias.mirror_source)={ic_bias_mirror_source} v(xdut.xbias.diode_source)={ic_bias_diode_source} v(xdut.xbias.start)={ic_bias_start}
.ic v(xdut.xcp.xfollow.load_n)={ic_follow_load_n} v(xdut.xcp.xfollow.tail_n)={ic_follow_tail_n} v(xdut.xcp.xfollow.load_p)={ic_follow_load_p} v(xdut.xcp.xfollow.tail_p)={ic_follow_tail_p}

* CLOSING WINDOW
* The bias and replica nodes are averaged over the nanosecond of ring ripple before the first compared edge.
.csparam t_closing_from={t_edge-1n}
.csparam t_closing_to={t_edge}

* The step limit is a fiftieth of a ring period at the calibrated band's frequency. That limit stalled at ff at the
* first reference edge and at tt after 109 closed cycles, so the loop bench repeats a run that stalls with a 4 ps
* limit and then with 3 ps, which ran past the PFD's first reset after closing at ff. ff starts at 3 ps, since 4 ps
* stalls there too, 0.8 ns after closing.
* Gates alone load the driven pins, so their sources carry only gate leakage, which needs the wider abstol and vntol to converge.
* KLU takes the same time points as Sparse with a tenth less CPU. The ring starts from its operating point, so its
* phase at restart follows the solver's rounding, and the plan covers every phase.
.option method=trap rshunt=1e9 abstol=1e-10 vntol=1e-5
.options klu
.tran 1p {t_stop} 0 {max_step}
.csparam t_split={t_edge}

.control
set num_threads=1
* only the written and measured vectors are kept, a few MB where every node took gigabytes
save v(xdut.refclk) v(fb) v(xdut.vctrl) v(xdut.xlpf.zero) vdd#branch v(ck0) v(xdut.vbn) v(xdut.vtrack)
save v(xdut.vbp) v(xdut.vbpr) v(xdut.vdump)
* supply current of each block group, through the zero-volt sources of the top level's sensed copy
save i(v.xdut.vsense_ring) i(v.xdut.vsense_buffers) i(v.xdut.vsense_divider) i(v.xdut.vsense_refbuf)
save i(v.xdut.vsense_pfd) i(v.xdut.vsense_pump) i(v.xdut.vsense_track)

* CPU SPLIT
* The usage at the first compared edge splits the CPU between the cycles before closing and the closed ones.
stop when time > $&t_split
run
echo "PRESET_USAGE"
rusage all
delete all
resume
echo "TOTAL_USAGE"
rusage all

* CLOSING
meas tran vbn_closing avg v(xdut.vbn) from=$&t_closing_from to=$&t_closing_to
meas tran vbp_closing avg v(xdut.vbp) from=$&t_closing_from to=$&t_closing_to
meas tran vbpr_closing avg v(xdut.vbpr) from=$&t_closing_from to=$&t_closing_to
meas tran vdump_closing avg v(xdut.vdump) from=$&t_closing_from to=$&t_closing_to
meas tran vctrl_closing avg v(xdut.vctrl) from=$&t_closing_from to=$&t_closing_to
echo "closing_vbn = $&vbn_closing"
echo "closing_vbp = $&vbp_closing"
echo "closing_vbpr = $&vbpr_closing"
echo "closing_vdump = $&vdump_closing"
echo "closing_vctrl = $&vctrl_closing"
wrdata loop_wave.txt v(xdut.refclk) v(fb) v(xdut.vctrl) v(xdut.xlpf.zero) i(vdd) v(ck0) v(xdut.vbn)
+ v(xdut.vtrack) i(v.xdut.vsense_ring) i(v.xdut.vsense_buffers) i(v.xdut.vsense_divider) i(v.xdut.vsense_refbuf)
+ i(v.xdut.vsense_pfd) i(v.xdut.vsense_pump) i(v.xdut.vsense_track)
echo END_OF_RUN
.endc
.end
