.subckt lpf vctrl vdump preset gain_up gain_dn vbn vbp vdd vss
* FILTER
Rzero vctrl zero {1.3k*res_scale} $ halved with C1 and C2 doubled, because the ring's gain doubled
C1 zero vss {64p*cap_scale}
C2 vctrl vss {2.2p*cap_scale} $ C1/29

* PRESET DRIVE
* Every preset switch takes its n and p gates from one pair of lines of matched delay, and the rails and hold
* switch take theirs from the next stage. As preset falls, both gates onto the filter therefore open before the
* divider leaves its level. Driving the p side through one more inverter let the n rail open a gate delay early
* and lift the divider by 0.2 V while the vctrl gates were still on.
Nin1 preset_b preset vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ light load on the logic's pin, 2 units
Nin2 preset_b preset vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units
Nsplit1 preset_true preset_b vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ fanout of 4 into a gate driver, 2 units
Nsplit2 preset_true preset_b vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units
Npass1 preset_b vdd preset_late vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ pass gate stands in for the split inverter's delay, 2 units
Npass2 preset_b vss preset_late vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units
Ngate1 gate_on preset_late vss vss nmos_lvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ drives 384 fins of preset gate, 64 of rail driver and 48 of branch enable and steering, 8 units
Ngate2 gate_on preset_late vdd vdd pmos_lvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Ngate3 gate_on_b preset_true vss vss nmos_lvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ the same load in the other sense, 8 units
Ngate4 gate_on_b preset_true vdd vdd pmos_lvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Nrail1 rail_on gate_on_b vss vss nmos_lvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ drives 320 fins of rail and 32 of hold switch, 8 units
Nrail2 rail_on gate_on_b vdd vdd pmos_lvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Nrail3 rail_on_b gate_on vss vss nmos_lvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ the same load in the other sense, 8 units
Nrail4 rail_on_b gate_on vdd vdd pmos_lvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units

* DIVIDER
Nrail_p0 top rail_on_b vdd vdd pmos_lvt nfin=320 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(40),1)} $ same share of Rtop as the 64-fin rail had of the first divider, 40 units
Rtop top divider {260*res_scale} $ a fifth of the first divider, so that C1 presets to 1% in about 30 reference cycles at ss
Rbottom divider bottom {260*res_scale}
Nrail_n0 bottom rail_on vss vss nmos_lvt nfin=320 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(40),1)} $ 40 units

* PRESET GATES
* C1 charges through the zero gates, so only they are scaled with the divider. The vctrl gates keep their
* first size, because a larger gate on C2 kicks vctrl by several mV when preset falls at closing.
Ngn_ctrl0 vctrl gate_on divider vss nmos_slvt nfin=64 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ about 130 ohm at ss into 2.6 pF, under 1 ns, 8 units
Ngp_ctrl0 vctrl gate_on_b divider vdd pmos_slvt nfin=76 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(19),1)} $ a fifth more than the n gate, so that their charges cancel on vctrl as preset falls at either gain level, 19 units of 4 fins
Ngn_zero0 zero gate_on divider vss nmos_slvt nfin=320 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(40),1)} $ scaled with the divider, 40 units
Ngp_zero0 zero gate_on_b divider vdd pmos_slvt nfin=320 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(40),1)} $ 40 units

* HOLD SWITCH
Nhold1 divider rail_on_b vdump vss nmos_slvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ holds the divider near vdump against the leakage of the rails and steering switches at 125 C, 8 units
Nhold2 divider rail_on vdump vdd pmos_slvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units

* BRANCH ENABLE
* The branch takes the preset drive one stage after the gate lines, beside the rails, so that it turns on
* and off only while the filter's gates are open.
Nbe1 branch_on gate_on_b vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units
Nbe2 branch_on gate_on_b vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units
Nbe3 branch_on_b gate_on vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units
Nbe4 branch_on_b gate_on vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units

* GAIN STEP STEERING
* The steering takes the gate lines themselves, so that at closing it turns both mirrors to their supplies
* together with the rails. Taken one stage later, the source ran on into the released divider for about
* 30 ps and lifted vdump by 4 mV through the hold switch.
Ndi1 gain_dn_b gain_dn vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ndi2 gain_dn_b gain_dn vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ndn1 dn_on gain_dn_b vss vss nmos_lvt nfin=16 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(4),1)} $ drives a 160-fin steering gate, 4 units
Ndn2 dn_on gate_on_b vss vss nmos_lvt nfin=16 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(4),1)} $ 4 units
Ndn3 dn_on gain_dn_b dn_stack vdd pmos_lvt nfin=48 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(12),1)} $ series pair strong enough to turn the sink onto the divider within a gate delay, 12 units
Ndn4 dn_stack gate_on_b vdd vdd pmos_lvt nfin=48 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(12),1)} $ 12 units
Ndn5 dn_b dn_on vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units
Ndn6 dn_b dn_on vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units
Nup1 up_b gain_up up_stack vss nmos_lvt nfin=16 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(4),1)} $ 4 units
Nup2 up_stack gate_on vss vss nmos_lvt nfin=16 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(4),1)} $ 4 units
Nup3 up_b gain_up vdd vdd pmos_lvt nfin=16 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(4),1)} $ drives a 320-fin steering gate, 4 units
Nup4 up_b gate_on vdd vdd pmos_lvt nfin=16 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(4),1)} $ 4 units
Nup5 up_on up_b vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units
Nup6 up_on up_b vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units

* GAIN STEP BIAS BRANCH
* A copy of the unit current from vbn feeds the branch's own p diode, which sets the source, and a p copy of
* that feeds the n diode, which sets the sink, so that vbn sees only the copy's gate. With preset low the
* copy's drain is cut and both mirror gates are parked at their rails. The diodes and mirrors run at half
* the pump's density, because at full density the p diode's drop left the copy and the p copy near the edge
* of saturation at ss and 125 C, and both steps came out 13% small there.
Nbranch_copy copy_drain copy_gate vss vss nmos_slvt nfin=256 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(256),1)} $ pump n unit density, 256 units so that the step's ratio holds within 3% over seeds
Nbranch_cut source_gate branch_on copy_drain vss nmos_lvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Nbranch_pdiode source_gate source_gate vdd vdd pmos_slvt nfin=512 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(512),1)} $ half the pump p unit density, 512 units
Nbranch_pcopy sink_gate source_gate vdd vdd pmos_slvt nfin=512 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(512),1)} $ 512 units
Nbranch_ndiode sink_gate sink_gate vss vss nmos_slvt nfin=512 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(512),1)} $ half the pump n unit density, 512 units
Nsource_park source_gate branch_on vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units
Nsink_park sink_gate branch_on_b vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units

* COPY GATE ISOLATION
* As the cut opens or closes, the copy's channel moves between triode and saturation and its gate takes or
* gives about 25 fC, which moved vbn by 8 to 11 mV. A dummy of a third of the copy's channel, its source and
* drain swung against the cut, returns most of that charge, and the filter spreads what is left over 10 ns.
Rcopy_gate vbn copy_gate {5k*res_scale} $ a longer filter slows the down step, whose sink then lags vbn's own dip
Ccopy_gate copy_gate vss {2p*cap_scale}
Nbranch_dummy branch_on_b copy_gate branch_on_b vss nmos_slvt nfin=88 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(88),1)} $ channel charge of the copy's move out of triode, 88 units

* GAIN STEP SINK
* Each dump device works as a follower, sized so that the mirror's drain sits within about 40 mV of its
* level on the divider, because a larger swing couples through the mirror's gate-drain capacitance.
Nsink1 sink_drain sink_gate vss vss nmos_slvt nfin=1200 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(150),1)} $ step of 0.05 V at tt at the diode's half density, 150 units
Nsink_on divider dn_on sink_drain vss nmos_lvt nfin=160 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(20),1)} $ lvt, because slvt leaks into the divider at 125 C, 20 units
Nsink_off vdd dn_b sink_drain vss nmos_rvt nfin=80 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(10),1)} $ rvt at this density drops the mirror's drain to its level at the lower gain step, 10 units

* GAIN STEP SOURCE
Nsource1 source_drain source_gate vdd vdd pmos_slvt nfin=1200 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(150),1)} $ step of 0.05 V at tt at the diode's half density, 150 units
Nsource_on divider up_b source_drain vdd pmos_lvt nfin=320 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(40),1)} $ twice the sink's switch for the p mobility, 40 units
Nsource_off vss up_on source_drain vdd pmos_rvt nfin=80 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(10),1)} $ rvt at this density lifts the mirror's drain to its level at the upper gain step, 10 units

Czero zero vss {wire_cap*wire_scale}
Cpreset_b preset_b vss {wire_cap*wire_scale}
Cpreset_true preset_true vss {wire_cap*wire_scale}
Cpreset_late preset_late vss {wire_cap*wire_scale}
Cgate_on gate_on vss {wire_cap*wire_scale}
Cgate_on_b gate_on_b vss {wire_cap*wire_scale}
Crail_on rail_on vss {wire_cap*wire_scale}
Crail_on_b rail_on_b vss {wire_cap*wire_scale}
Cbranch_on branch_on vss {wire_cap*wire_scale}
Cbranch_on_b branch_on_b vss {wire_cap*wire_scale}
Cdn_b dn_b vss {wire_cap*wire_scale}
Cgain_dn_b gain_dn_b vss {wire_cap*wire_scale}
Cdn_stack dn_stack vss {wire_cap*wire_scale}
Cdn_on dn_on vss {wire_cap*wire_scale}
Cup_b up_b vss {wire_cap*wire_scale}
Cup_stack up_stack vss {wire_cap*wire_scale}
Cup_on up_on vss {wire_cap*wire_scale}
Ccopy_drain copy_drain vss {wire_cap*wire_scale}
Csource_gate source_gate vss {wire_cap*wire_scale}
Csink_gate sink_gate vss {wire_cap*wire_scale}
Ctop top vss {wire_cap*wire_scale}
Cbottom bottom vss {wire_cap*wire_scale}
Cdivider divider vss {wire_cap*wire_scale}
Csink_drain sink_drain vss {wire_cap*wire_scale}
Csource_drain source_drain vss {wire_cap*wire_scale}
.ends
