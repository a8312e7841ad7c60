.subckt cp_amp inp inn out vbn vbp vdd vss
* N INPUT PAIR
Nn1 load_n inp tail_n vss nmos_rvt nfin=2048 l=40n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(256),1)} $ rvt keeps Nn2 saturated, since its Vds is the pair's Vgs, 256 units
Nn2 out inn tail_n vss nmos_rvt nfin=2048 l=40n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(256),1)} $ 256 units
Np3 load_n load_n source_n3 vdd pmos_slvt nfin=1024 l=100n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(256),1)} $ 256 units
Np4 out load_n source_n4 vdd pmos_slvt nfin=1024 l=100n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(256),1)} $ 256 units
Rn3 vdd source_n3 {175*res_scale} $ 40 mV of degeneration cuts the load mismatch by half
Rn4 vdd source_n4 {175*res_scale}
Nn5 tail_n vbn vss vss nmos_slvt nfin=768 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(768),1)} $ about 460 uA, so that one pair holds the idle imbalance within a few mV, 768 units

* P INPUT PAIR
Np1 load_p inp tail_p vdd pmos_rvt nfin=2048 l=40n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(256),1)} $ 256 units
Np2 out inn tail_p vdd pmos_rvt nfin=2048 l=40n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(256),1)} $ 256 units
Nn3 load_p load_p source_p3 vss nmos_slvt nfin=1024 l=100n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(256),1)} $ 256 units
Nn4 out load_p source_p4 vss nmos_slvt nfin=1024 l=100n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(256),1)} $ 256 units
Rp3 source_p3 vss {175*res_scale}
Rp4 source_p4 vss {175*res_scale}
Np5 tail_p vbp vdd vdd pmos_slvt nfin=768 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(768),1)} $ 768 units

Cload_n load_n vss {wire_cap*wire_scale}
Ctail_n tail_n vss {wire_cap*wire_scale}
Csource_n3 source_n3 vss {wire_cap*wire_scale}
Csource_n4 source_n4 vss {wire_cap*wire_scale}
Cload_p load_p vss {wire_cap*wire_scale}
Ctail_p tail_p vss {wire_cap*wire_scale}
Csource_p3 source_p3 vss {wire_cap*wire_scale}
Csource_p4 source_p4 vss {wire_cap*wire_scale}
.ends

.subckt cp_replica_amp inp inn out vbn vbp vdd vss
* N INPUT PAIR
Nn1 load_n inp tail_n vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ n pair serves the upper part of the window
Nn2 out inn tail_n vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3 load_n load_n vdd vdd pmos_slvt nfin=4 l=100n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np4 out load_n vdd vdd pmos_slvt nfin=4 l=100n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn5 tail_n vbn vss vss nmos_slvt nfin=4 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)} $ about 2.4 uA keeps the replica loop slow against its second pole

* P INPUT PAIR
Np1 load_p inp tail_p vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ p pair serves the lower part
Np2 out inn tail_p vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn3 load_p load_p vss vss nmos_slvt nfin=4 l=100n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn4 out load_p vss vss nmos_slvt nfin=4 l=100n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np5 tail_p vbp vdd vdd pmos_slvt nfin=4 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}

Cload_n load_n vss {wire_cap*wire_scale}
Ctail_n tail_n vss {wire_cap*wire_scale}
Cload_p load_p vss {wire_cap*wire_scale}
Ctail_p tail_p vss {wire_cap*wire_scale}
.ends

.subckt cp up upb dn dnb code0 code1 code2 code3 code4 code5 code6 vctrl vdump vbn vbp vbpr vdd vss
* CODE INVERTERS
Ncn0 code0_b code0 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncp0 code0_b code0 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncn1 code1_b code1 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncp1 code1_b code1 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncn2 code2_b code2 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncp2 code2_b code2 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncn3 code3_b code3 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncp3 code3_b code3 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncn4 code4_b code4 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncp4 code4_b code4 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncn5 code5_b code5 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncp5 code5_b code5 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncn6 code6_b code6 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncp6 code6_b code6 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* GATE ENABLES
Nen0a gate_n0 code0 vbn vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ static, so minimum size
Nen0b gate_n0 code0_b vbn vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen0c gate_n0 code0_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep0a gate_p0 code0 vbpr vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep0b gate_p0 code0_b vbpr vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep0c gate_p0 code0 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen1a gate_n1 code1 vbn vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen1b gate_n1 code1_b vbn vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen1c gate_n1 code1_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep1a gate_p1 code1 vbpr vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep1b gate_p1 code1_b vbpr vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep1c gate_p1 code1 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen2a gate_n2 code2 vbn vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen2b gate_n2 code2_b vbn vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen2c gate_n2 code2_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep2a gate_p2 code2 vbpr vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep2b gate_p2 code2_b vbpr vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep2c gate_p2 code2 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen3a gate_n3 code3 vbn vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen3b gate_n3 code3_b vbn vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen3c gate_n3 code3_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep3a gate_p3 code3 vbpr vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep3b gate_p3 code3_b vbpr vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep3c gate_p3 code3 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen4a gate_n4 code4 vbn vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen4b gate_n4 code4_b vbn vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen4c gate_n4 code4_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep4a gate_p4 code4 vbpr vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep4b gate_p4 code4_b vbpr vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep4c gate_p4 code4 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen5a gate_n5 code5 vbn vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen5b gate_n5 code5_b vbn vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen5c gate_n5 code5_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep5a gate_p5 code5 vbpr vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep5b gate_p5 code5_b vbpr vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep5c gate_p5 code5 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen6a gate_n6 code6 vbn vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen6b gate_n6 code6_b vbn vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen6c gate_n6 code6_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep6a gate_p6 code6 vbpr vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep6b gate_p6 code6_b vbpr vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep6c gate_p6 code6 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* LEG 0 (WEIGHT 1)
Nun0_0 drain_n gate_n0 vss vss nmos_slvt nfin=2 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ long channel for gm/Id near 10 at 0.6 uA, 2 units
Nup0_0 drain_p gate_p0 vdd vdd pmos_slvt nfin=2 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ gm/Id near 8 at 0.6 uA, 2 units

* LEG 1 (WEIGHT 2)
Nun1_0 drain_n gate_n1 vss vss nmos_slvt nfin=4 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(4),1)} $ 4 units
Nup1_0 drain_p gate_p1 vdd vdd pmos_slvt nfin=4 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(4),1)} $ 4 units

* LEG 2 (WEIGHT 4)
Nun2_0 drain_n gate_n2 vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Nup2_0 drain_p gate_p2 vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units

* LEG 3 (WEIGHT 8)
Nun3_0 drain_n gate_n3 vss vss nmos_slvt nfin=16 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(16),1)} $ 16 units
Nup3_0 drain_p gate_p3 vdd vdd pmos_slvt nfin=16 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(16),1)} $ 16 units

* LEG 4 (WEIGHT 16)
Nun4_0 drain_n gate_n4 vss vss nmos_slvt nfin=32 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(32),1)} $ 32 units
Nup4_0 drain_p gate_p4 vdd vdd pmos_slvt nfin=32 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(32),1)} $ 32 units

* LEG 5 (WEIGHT 32)
Nun5_0 drain_n gate_n5 vss vss nmos_slvt nfin=64 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(64),1)} $ 64 units
Nup5_0 drain_p gate_p5 vdd vdd pmos_slvt nfin=64 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(64),1)} $ 64 units

* LEG 6 (WEIGHT 64)
Nun6_0 drain_n gate_n6 vss vss nmos_slvt nfin=128 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(128),1)} $ 128 units
Nup6_0 drain_p gate_p6 vdd vdd pmos_slvt nfin=128 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(128),1)} $ 128 units

* STEERING
Nsu1 drain_p up vctrl vss nmos_slvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ under 50 mV at 150 uA at the window edge
Nsu2 drain_p upb vctrl vdd pmos_slvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsu3 drain_p upb vdump vss nmos_slvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsu4 drain_p up vdump vdd pmos_slvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsd1 drain_n dn vctrl vss nmos_slvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsd2 drain_n dnb vctrl vdd pmos_slvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsd3 drain_n dnb vdump vss nmos_slvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nsd4 drain_n dn vdump vdd pmos_slvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* REPLICA
Nrn0 replica_n vbn vss vss nmos_slvt nfin=24 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(24),1)} $ 24 instances, the replica sets the UP-DN ratio, 24 units
Nrp0 replica_p vbpr vdd vdd pmos_slvt nfin=24 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(24),1)} $ 24 units
Nrs1 replica_p vdd replica vss nmos_slvt nfin=12 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ half the steering switch for half the current, so the drop matches code 24
Nrs2 replica_p vss replica vdd pmos_slvt nfin=12 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrs3 replica_n vdd replica vss nmos_slvt nfin=12 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrs4 replica_n vss replica vdd pmos_slvt nfin=12 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Xreplica replica vctrl vbpr vbn vbp vdd vss cp_replica_amp
Cbpr vbpr vdd {5p*cap_scale} $ dominant pole of the replica loop
Creplica replica vss {wire_cap*wire_scale}
Creplica_n replica_n vss {wire_cap*wire_scale}
Creplica_p replica_p vss {wire_cap*wire_scale}

* DUMP AMPLIFIER
Xfollow vctrl vdump vdump vbn vbp vdd vss cp_amp
Cdump vdump vss {2p*cap_scale} $ holds vdump while the amplifier slews

Ccode0_b code0_b vss {wire_cap*wire_scale}
Ccode1_b code1_b vss {wire_cap*wire_scale}
Ccode2_b code2_b vss {wire_cap*wire_scale}
Ccode3_b code3_b vss {wire_cap*wire_scale}
Ccode4_b code4_b vss {wire_cap*wire_scale}
Ccode5_b code5_b vss {wire_cap*wire_scale}
Ccode6_b code6_b vss {wire_cap*wire_scale}
Cgate_n0 gate_n0 vss {wire_cap*wire_scale}
Cgate_n1 gate_n1 vss {wire_cap*wire_scale}
Cgate_n2 gate_n2 vss {wire_cap*wire_scale}
Cgate_n3 gate_n3 vss {wire_cap*wire_scale}
Cgate_n4 gate_n4 vss {wire_cap*wire_scale}
Cgate_n5 gate_n5 vss {wire_cap*wire_scale}
Cgate_n6 gate_n6 vss {wire_cap*wire_scale}
Cgate_p0 gate_p0 vss {wire_cap*wire_scale}
Cgate_p1 gate_p1 vss {wire_cap*wire_scale}
Cgate_p2 gate_p2 vss {wire_cap*wire_scale}
Cgate_p3 gate_p3 vss {wire_cap*wire_scale}
Cgate_p4 gate_p4 vss {wire_cap*wire_scale}
Cgate_p5 gate_p5 vss {wire_cap*wire_scale}
Cgate_p6 gate_p6 vss {wire_cap*wire_scale}
Cdrain_n drain_n vss {wire_cap*wire_scale}
Cdrain_p drain_p vss {wire_cap*wire_scale}
.ends
