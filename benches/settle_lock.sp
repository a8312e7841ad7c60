edeclk settling run with behavioural ring and divider fitted at the corner
.include header.spice
.include cells.spice
.include bench.spice
.include ring.spice

* SUPPLY
* vdd carries the reference buffer, PFD, pump bias, pump and filter. The behavioural ring and divider draw nothing.
Vdd vdd 0 {vdd}

* REFERENCE
Vref ref_src 0 PULSE(0 {vdd} {t_ref0-15p} 30p 30p {1.25n-30p} 2.5n)
Rref ref_src ref 100
Cref ref 0 20f

* CODES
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
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f
Ccode6 code6 0 10f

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

* REFERENCE AND PFD
Xrefbuf ref refclk vdd 0 refbuf
Xpfd refclk fb pfd_en vbn up upb dn dnb vdd 0 pfd

* PUMP AND FILTER
Xbias vbn vbp vdd 0 cp_bias
Xcp up upb dn dnb code0 code1 code2 code3 code4 code5 code6 vctrl vdump vbn vbp vbpr vdd 0 cp
Xlpf vctrl vdump preset gain_up gain_dn vbn vbpr vdd 0 lpf

* TRACKING PATH
* Held in reset, as track_en is in the whole deck, so that vctrl carries the tracking input's load.
Vtrack_en track_en_src 0 0
Rtrack_en track_en_src track_en 1k
Ctrack_en track_en 0 10f
Xtrack vctrl vtrack track_en vbn vdd 0 track

* WIRE LOAD
Cw_refclk refclk 0 {wire_cap*wire_scale}
Cw_up up 0 {wire_cap*wire_scale}
Cw_upb upb 0 {wire_cap*wire_scale}
Cw_dn dn 0 {wire_cap*wire_scale}
Cw_dnb dnb 0 {wire_cap*wire_scale}
Cw_vbn vbn 0 {wire_cap*wire_scale}
Cw_vbp vbp 0 {wire_cap*wire_scale}
Cw_vbpr vbpr 0 {wire_cap*wire_scale}
Cw_vctrl vctrl 0 {wire_cap*wire_scale}
Cw_vdump vdump 0 {wire_cap*wire_scale}
Cw_vtrack vtrack 0 {wire_cap*wire_scale}

* RING LOAD ON VCTRL
* The four control devices of the ring with drain and source grounded. At tt in band 2, a vctrl ramp near 0.35 V
* drew 9.9 fF into the gates of the 26-fin control devices then in use and 9.7 fF into the oscillating ring.
Nring_load 0 vctrl 0 0 nmos_slvt nfin=64 l=42n $ four stages of 16 fins

* BEHAVIOURAL RING
* ring.spice sets node ring_ghz to the corner's fitted tuning curve of the band in use, interpolated as in the
* model: PCHIP between the tuning points and straight lines with the end slopes outside them.
* The phase node counts ring cycles. Its capacitor is large so that the rshunt leak stays below 1e-9 of the
* charging current, and ck0 rises at each whole cycle.
Cphase phase 0 1u
Bphase 0 phase I=1e3*v(ring_ghz)
Bck ck0 0 V={vdd/2}*(1+tanh({ck_sharpness}*sin(2*pi*v(phase))))

* BEHAVIOURAL DIVIDER
* While restart is high, held follows the phase. It freezes when restart falls, and fb rises the fitted divider
* delay after the third ring edge from there and then every ratio cycles, as in the transistor divider.
Chold held 0 1u
Bhold 0 held I=1e3*(v(ring_ghz)+1e-9*(v(phase)-v(held))/{track_s})*u(v(restart)-{vdd/2})
Bfb fb 0 V={vdd/2}*(1+tanh({fb_sharpness}*sin(2*pi*(v(phase)-floor(v(held))-{start_edges}-1e9*v(ring_ghz)*{divider_delay_s})/{ratio})))

* START STATE
* As in the lock run on the whole deck, the operating point is found with bias, pump and filter held at the state
* that the last gain count leaves. The phase and its hold start at zero, since nothing else ties them down at DC.
.ic v(vbn)={ic_vbn} v(vbp)={ic_vbp} v(vbpr)={ic_vbpr} v(vdump)={ic_vdump}
.ic v(vctrl)={ic_vctrl} v(xlpf.zero)={ic_zero} v(xlpf.divider)={ic_divider}
.ic v(xbias.core_gate)={ic_bias_core_gate} v(xbias.src)={ic_bias_src} v(xbias.mirror_source)={ic_bias_mirror_source} v(xbias.diode_source)={ic_bias_diode_source} v(xbias.start)={ic_bias_start}
.ic v(xcp.xfollow.load_n)={ic_follow_load_n} v(xcp.xfollow.tail_n)={ic_follow_tail_n} v(xcp.xfollow.load_p)={ic_follow_load_p} v(xcp.xfollow.tail_p)={ic_follow_tail_p}
.ic v(phase)=0 v(held)=0

* CLOSING WINDOW
* As in the lock run, the nodes are averaged over the nanosecond before the first compared edge.
.csparam t_closing_from={t_edge-1n}
.csparam t_closing_to={t_edge}

* The step limit is the lock run's, a fiftieth of a ring period, and the loop bench repeats a run that
* stalls with 4 ps and then 3 ps. KLU took the whole deck from preset through the same time points and
* Newton iterations as Sparse with a tenth less CPU.
.option method=trap rshunt=1e9 abstol=1e-10 vntol=1e-5
.options klu
.tran 1p {t_stop} 0 {max_step}

.control
set num_threads=1
save v(refclk) v(fb) v(vctrl) v(xlpf.zero) vdd#branch v(ck0)
save v(vbn) v(vbp) v(vbpr) v(vdump)
run
rusage all
* CLOSING
meas tran vbn_closing avg v(vbn) from=$&t_closing_from to=$&t_closing_to
meas tran vbp_closing avg v(vbp) from=$&t_closing_from to=$&t_closing_to
meas tran vbpr_closing avg v(vbpr) from=$&t_closing_from to=$&t_closing_to
meas tran vdump_closing avg v(vdump) from=$&t_closing_from to=$&t_closing_to
meas tran vctrl_closing avg v(vctrl) from=$&t_closing_from to=$&t_closing_to
echo "closing_vbn = $&vbn_closing"
echo "closing_vbp = $&vbp_closing"
echo "closing_vbpr = $&vbpr_closing"
echo "closing_vdump = $&vdump_closing"
echo "closing_vctrl = $&vctrl_closing"
wrdata settle_wave.txt v(refclk) v(fb) v(vctrl) v(xlpf.zero) i(vdd) v(ck0)
echo END_OF_RUN
.endc
.end
