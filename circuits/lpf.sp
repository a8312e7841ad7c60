.subckt lpf vctrl vdump preset gain_up gain_dn vbn vbp vdd vss
* FILTER
Rzero vctrl zero {1.3k*res_scale} $ halved with C1 and C2 doubled, because the ring's gain doubled
C1 zero vss {64p*cap_scale}
C2 vctrl vss {2.2p*cap_scale} $ C1/29

* CONTROL INVERTERS
Nip1 preset_b preset vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nip2 preset_b preset vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Niu1 gain_up_b gain_up vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Niu2 gain_up_b gain_up vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nid1 gain_dn_b gain_dn vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nid2 gain_dn_b gain_dn vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* DIVIDER
Nrail_p0 top preset_b vdd vdd pmos_lvt nfin=64 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ about 1% of the divider resistance, 8 units
Rtop top divider {1.3k*res_scale}
Rbottom divider bottom {1.3k*res_scale}
Nrail_n0 bottom preset vss vss nmos_lvt nfin=64 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units

* PRESET GATES
Ngn_ctrl0 vctrl preset divider vss nmos_slvt nfin=64 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 64 fins a side, about 90 ohm at mid-rail, 130 ohm at ss, 8 units
Ngp_ctrl0 vctrl preset_b divider vdd pmos_slvt nfin=64 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Ngn_zero0 zero preset divider vss nmos_slvt nfin=64 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Ngp_zero0 zero preset_b divider vdd pmos_slvt nfin=64 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units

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
Nsink1 divider gate_sink vss vss nmos_slvt nfin=120 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(15),1)} $ step of 0.05 V at tt, half the first ring's, 15 units

* GAIN STEP SOURCE
Nsource1 divider gate_source vdd vdd pmos_slvt nfin=120 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(15),1)} $ step of 0.05 V at tt against the replica offset, 15 units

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
