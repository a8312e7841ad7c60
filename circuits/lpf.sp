.subckt lpf vctrl vdump preset gain_up gain_dn vbn vbp vdd vss
* FILTER
Rzero vctrl zero {2.6k*res_scale}
C1 zero vss {32p*cap_scale}
C2 vctrl vss {1.1p*cap_scale}

* CONTROL INVERTERS
Nip1 preset_b preset vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nip2 preset_b preset vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Niu1 gain_up_b gain_up vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Niu2 gain_up_b gain_up vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nid1 gain_dn_b gain_dn vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nid2 gain_dn_b gain_dn vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* DIVIDER
Nrail_p0 top preset_b vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ about 1% of the divider resistance
Nrail_p1 top preset_b vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_p2 top preset_b vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_p3 top preset_b vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_p4 top preset_b vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_p5 top preset_b vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_p6 top preset_b vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_p7 top preset_b vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Rtop top divider {1.3k*res_scale}
Rbottom divider bottom {1.3k*res_scale}
Nrail_n0 bottom preset vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_n1 bottom preset vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_n2 bottom preset vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_n3 bottom preset vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_n4 bottom preset vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_n5 bottom preset vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_n6 bottom preset vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_n7 bottom preset vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* PRESET GATES
Ngn_ctrl0 vctrl preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ 64 fins a side, about 90 ohm at mid-rail, 130 ohm at ss
Ngn_ctrl1 vctrl preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_ctrl2 vctrl preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_ctrl3 vctrl preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_ctrl4 vctrl preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_ctrl5 vctrl preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_ctrl6 vctrl preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_ctrl7 vctrl preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_ctrl0 vctrl preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_ctrl1 vctrl preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_ctrl2 vctrl preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_ctrl3 vctrl preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_ctrl4 vctrl preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_ctrl5 vctrl preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_ctrl6 vctrl preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_ctrl7 vctrl preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_zero0 zero preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_zero1 zero preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_zero2 zero preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_zero3 zero preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_zero4 zero preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_zero5 zero preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_zero6 zero preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngn_zero7 zero preset divider vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_zero0 zero preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_zero1 zero preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_zero2 zero preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_zero3 zero preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_zero4 zero preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_zero5 zero preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_zero6 zero preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ngp_zero7 zero preset_b divider vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* HOLD SWITCH
Nhold1 divider preset_b vdump vss nmos_slvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ keeps the open preset gates at almost zero volts
Nhold2 divider preset vdump vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* GAIN STEP ENABLES
Nes1 gate_sink gain_dn vbn vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nes2 gate_sink gain_dn_b vbn vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nes3 gate_sink gain_dn_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Neu1 gate_source gain_up vbp vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Neu2 gate_source gain_up_b vbp vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Neu3 gate_source gain_up vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* GAIN STEP SINK
Nsink1 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)} $ 248 fins, trimmed from 256 so that the step is 0.1 V at tt
Nsink2 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink3 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink4 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink5 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink6 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink7 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink8 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink9 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink10 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink11 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink12 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink13 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink14 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink15 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink16 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink17 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink18 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink19 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink20 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink21 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink22 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink23 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink24 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink25 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink26 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink27 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink28 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink29 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink30 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsink31 divider gate_sink vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}

* GAIN STEP SOURCE
Nsource1 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ 232 fins, trimmed from 256 against the replica offset at vdd/2 + 0.1 V
Nsource2 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource3 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource4 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource5 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource6 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource7 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource8 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource9 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource10 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource11 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource12 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource13 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource14 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource15 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource16 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource17 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource18 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource19 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource20 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource21 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource22 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource23 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource24 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource25 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource26 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource27 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource28 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsource29 divider gate_source vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}

Czero zero vss {wire_cap*wire_scale}
Cpreset_b preset_b vss {wire_cap*wire_scale}
Cgain_up_b gain_up_b vss {wire_cap*wire_scale}
Cgain_dn_b gain_dn_b vss {wire_cap*wire_scale}
Ctop top vss {wire_cap*wire_scale}
Cbottom bottom vss {wire_cap*wire_scale}
Cdivider divider vss {wire_cap*wire_scale}
Cgate_sink gate_sink vss {wire_cap*wire_scale}
Cgate_source gate_source vss {wire_cap*wire_scale}
.ends
