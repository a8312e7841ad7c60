.subckt edeclk vdd vss ref ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb
+ ratio0 ratio1 ratio2 band0 band1 band2 band3
+ code0 code1 code2 code3 code4 code5 code6
+ pfd_en preset gain_up gain_dn restart track_en

* REFERENCE AND PFD
Xrefbuf ref refclk vdd vss refbuf
Xpfd refclk fb pfd_en vbn up upb dn dnb vdd vss pfd

* PUMP AND FILTER
Xbias vbn vbp vdd vss cp_bias
Xcp up upb dn dnb code0 code1 code2 code3 code4 code5 code6 vctrl vdump vbn vbp vbpr vdd vss cp
Xlpf vctrl vdump preset gain_up gain_dn vbn vbpr vdd vss lpf

* TRACKING PATH
Xtrack vctrl vtrack track_en vbn vdd vss track

* RING
Xvco vctrl vtrack band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss vco

* PHASE BUFFERS
Xbuf0 p0 ck0 vdd vss phase_buf
Xbuf1 p1 ck1 vdd vss phase_buf
Xbuf2 p2 ck2 vdd vss phase_buf
Xbuf3 p3 ck3 vdd vss phase_buf
Xbuf4 p4 ck4 vdd vss phase_buf
Xbuf5 p5 ck5 vdd vss phase_buf
Xbuf6 p6 ck6 vdd vss phase_buf
Xbuf7 p7 ck7 vdd vss phase_buf

* DIVIDER PATH
Xdivbuf p0 divclk vdd vss divbuf
Xload1 p1 vdd vss divbuf_load
Xload2 p2 vdd vss divbuf_load
Xload3 p3 vdd vss divbuf_load
Xload4 p4 vdd vss divbuf_load
Xload5 p5 vdd vss divbuf_load
Xload6 p6 vdd vss divbuf_load
Xload7 p7 vdd vss divbuf_load
Xdiv divclk restart ratio0 ratio1 ratio2 fb vdd vss div

* WIRE LOAD
Cw_refclk refclk vss {wire_cap*wire_scale}
Cw_up up vss {wire_cap*wire_scale}
Cw_upb upb vss {wire_cap*wire_scale}
Cw_dn dn vss {wire_cap*wire_scale}
Cw_dnb dnb vss {wire_cap*wire_scale}
Cw_vbn vbn vss {wire_cap*wire_scale}
Cw_vbp vbp vss {wire_cap*wire_scale}
Cw_vbpr vbpr vss {wire_cap*wire_scale}
Cw_vctrl vctrl vss {wire_cap*wire_scale}
Cw_vdump vdump vss {wire_cap*wire_scale}
Cw_vtrack vtrack vss {wire_cap*wire_scale}
Cw_p0 p0 vss {wire_cap*wire_scale}
Cw_p1 p1 vss {wire_cap*wire_scale}
Cw_p2 p2 vss {wire_cap*wire_scale}
Cw_p3 p3 vss {wire_cap*wire_scale}
Cw_p4 p4 vss {wire_cap*wire_scale}
Cw_p5 p5 vss {wire_cap*wire_scale}
Cw_p6 p6 vss {wire_cap*wire_scale}
Cw_p7 p7 vss {wire_cap*wire_scale}
Cw_divclk divclk vss {wire_cap*wire_scale}
.ends
