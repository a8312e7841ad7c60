reference buffer, PFD, bias, pump and filter in lock, for the IP's power
.include header.spice
.include cells.spice
.include bench.spice

* SUPPLIES
* vdd carries these blocks alone. The copy of the reference buffer that makes fb draws from vbench.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCE AND FB
* In lock fb meets the reference at the PFD, so fb comes from a copy of the reference buffer driven by the same source.
Vref ref_src 0 PULSE(0 {vdd} {t_ref0-15p} 30p 30p {1.25n-30p} 2.5n)
Rref ref_src ref 100
Cref ref 0 20f
Rfb_pad ref_src fb_pad 100
Cfb_pad fb_pad 0 20f
Xfb_buf fb_pad fb vbench 0 refbuf

* IP BLOCKS
Xrefbuf ref refclk vdd 0 refbuf
Xpfd refclk fb pfd_en vbn up upb dn dnb vdd 0 pfd
Xbias vbn vbp vdd 0 cp_bias
Xcp up upb dn dnb code0 code1 code2 code3 code4 code5 code6 vctrl vdump vbn vbp vbpr vdd 0 cp
Xlpf vctrl vdump preset gain_up gain_dn vbn vbpr vdd 0 lpf

* RING CONTROL GATES
* The four control devices of the ring, 26 fins each, load vctrl as one gate of 104 fins.
Nctrl_load 0 vctrl 0 0 nmos_slvt nfin=104 l=42n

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
Cw_fb fb 0 {wire_cap*wire_scale}

* STATIC CODES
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
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f
Ccode6 code6 0 10f

* SEQUENCE
Vpreset preset_src 0 PWL(0 {vdd} {t_preset_off} {vdd} {t_preset_off+20p} 0)
Vpfd_en pfd_en_src 0 PWL(0 0 {t_preset_off} 0 {t_preset_off+20p} {vdd})
Vgain_up gain_up_src 0 PWL(0 {gain_up*vdd} {t_preset_off} {gain_up*vdd} {t_preset_off+20p} 0)
Vgain_dn gain_dn_src 0 PWL(0 {gain_dn*vdd} {t_preset_off} {gain_dn*vdd} {t_preset_off+20p} 0)
Rpreset preset_src preset 1k
Rpfd_en pfd_en_src pfd_en 1k
Rgain_up gain_up_src gain_up 1k
Rgain_dn gain_dn_src gain_dn 1k
Cpreset preset 0 10f
Cpfd_en pfd_en 0 10f
Cgain_up gain_up 0 10f
Cgain_dn gain_dn 0 10f

* PRESET STATE
* As in the loop bench, the run starts under uic from the state that benches/loop_preset.sp settles.
.ic v(vdd)={vdd} v(vbench)={vdd}
.ic v(vbn)={ic_vbn} v(vbp)={ic_vbp} v(vbpr)={ic_vbpr} v(vdump)={ic_vdump}
.ic v(vctrl)={ic_vctrl} v(xlpf.zero)={ic_zero} v(xlpf.divider)={ic_divider}
.ic v(xbias.core_gate)={ic_bias_core_gate} v(xbias.src)={ic_bias_src} v(xbias.mirror_source)={ic_bias_mirror_source} v(xbias.diode_source)={ic_bias_diode_source} v(xbias.start)={ic_bias_start}
.ic v(xcp.xfollow.load_n)={ic_follow_load_n} v(xcp.xfollow.tail_n)={ic_follow_tail_n} v(xcp.xfollow.load_p)={ic_follow_load_p} v(xcp.xfollow.tail_p)={ic_follow_tail_p}

.option method=trap rshunt=1e9 abstol=1e-10 vntol=1e-5
.tran 1p {t_stop} 0 {t_step} uic

.control
set num_threads=1
run
wrdata phases_rest_wave.txt v(refclk) v(vctrl) i(vdd)
echo END_OF_RUN
.endc
.end
