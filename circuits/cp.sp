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
* Both pairs fold into mirrors, so the output reaches the p bias that either window end needs at ss
* whatever the input level.
* N INPUT PAIR
Nn1 fold_a inp tail_n vss nmos_slvt nfin=256 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(32),1)} $ n pair serves the upper part of the window, 32 units
Nn2 fold_b inn tail_n vss nmos_slvt nfin=256 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(32),1)} $ 32 units
Nn5 tail_n vbn vss vss nmos_slvt nfin=20 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(5),1)} $ about 12 uA, so that the mirrors run in strong inversion, 5 units
Np6 fold_a fold_a vdd vdd pmos_slvt nfin=32 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ long enough for strong inversion, short enough that the pairs keep their headroom at the window ends at ss, 8 units
Np7 fold_b fold_b vdd vdd pmos_slvt nfin=32 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Np8 out fold_a vdd vdd pmos_slvt nfin=32 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Np9 turn_n fold_b vdd vdd pmos_slvt nfin=32 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Nn10 turn_n turn_n vss vss nmos_slvt nfin=32 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Nn11 out turn_n vss vss nmos_slvt nfin=32 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units

* P INPUT PAIR
Np1 fold_c inp tail_p vdd pmos_slvt nfin=256 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(32),1)} $ p pair serves the lower part, 32 units
Np2 fold_d inn tail_p vdd pmos_slvt nfin=256 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(32),1)} $ 32 units
Np5 tail_p vbp vdd vdd pmos_slvt nfin=20 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(5),1)} $ 5 units
Nn6 fold_c fold_c vss vss nmos_slvt nfin=32 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Nn7 fold_d fold_d vss vss nmos_slvt nfin=32 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Nn8 out fold_c vss vss nmos_slvt nfin=32 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Nn9 turn_p fold_d vss vss nmos_slvt nfin=32 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Np10 turn_p turn_p vdd vdd pmos_slvt nfin=32 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Np11 out turn_p vdd vdd pmos_slvt nfin=32 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units

Ctail_n tail_n vss {wire_cap*wire_scale}
Cfold_a fold_a vss {wire_cap*wire_scale}
Cfold_b fold_b vss {wire_cap*wire_scale}
Cturn_n turn_n vss {wire_cap*wire_scale}
Ctail_p tail_p vss {wire_cap*wire_scale}
Cfold_c fold_c vss {wire_cap*wire_scale}
Cfold_d fold_d vss {wire_cap*wire_scale}
Cturn_p turn_p vss {wire_cap*wire_scale}
.ends

.subckt cp_leg up upb dn dnb code vctrl vdump vbn vbpr vdd vss params: weight=1
* CODE INVERTER
Nci1 code_b code vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nci2 code_b code vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* GATE ENABLES
Nen1 gate_n code vbn vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ static, so minimum size
Nen2 gate_n code_b vbn vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nen3 gate_n code_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep1 gate_p code vbpr vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep2 gate_p code_b vbpr vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nep3 gate_p code vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* SWITCH GATE ENABLES
* A leg that is off holds its dump switches on and its output switches off, so that only the legs in use
* move their drains between vdump and vctrl and park charge on the follower's offset.
Npu1 up_leg code up vss nmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)} $ one fin a weight, so every leg's switch edges see the same RC, 1 unit a weight
Npu2 up_leg code_b up vdd pmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Npu3 up_leg code_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npub1 upb_leg code upb vss nmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Npub2 upb_leg code_b upb vdd pmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Npub3 upb_leg code vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npd1 dn_leg code dn vss nmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Npd2 dn_leg code_b dn vdd pmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Npd3 dn_leg code_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npdb1 dnb_leg code dnb vss nmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Npdb2 dnb_leg code_b dnb vdd pmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Npdb3 dnb_leg code vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* SOURCES
Nsource_n drain_n gate_n vss vss nmos_slvt nfin={2*weight} l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2*weight),1)} $ long channel for gm/Id near 10 at 0.6 uA a fin, 2 units a weight
Nsource_p drain_p gate_p vdd vdd pmos_slvt nfin={2*weight} l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2*weight),1)} $ gm/Id near 8 at 0.6 uA a fin, 2 units a weight

* STEERING
Nsu1 drain_p up_leg vctrl vss nmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)} $ one fin a weight, about 10 mV at 1.2 uA, the density code 24 saw on the shared pair, 1 unit a weight
Nsu2 drain_p upb_leg vctrl vdd pmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Nsu3 drain_p upb_leg vdump vss nmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Nsu4 drain_p up_leg vdump vdd pmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Nsd1 drain_n dn_leg vctrl vss nmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Nsd2 drain_n dnb_leg vctrl vdd pmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Nsd3 drain_n dnb_leg vdump vss nmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}
Nsd4 drain_n dn_leg vdump vdd pmos_slvt nfin={weight} delvtrand={mismatch*agauss(0,vt_sigma/sqrt(weight),1)}

Ccode_b code_b vss {wire_cap*wire_scale}
Cgate_n gate_n vss {wire_cap*wire_scale}
Cgate_p gate_p vss {wire_cap*wire_scale}
Cdrain_n drain_n vss {wire_cap*wire_scale}
Cdrain_p drain_p vss {wire_cap*wire_scale}
Cup_leg up_leg vss {wire_cap*wire_scale}
Cupb_leg upb_leg vss {wire_cap*wire_scale}
Cdn_leg dn_leg vss {wire_cap*wire_scale}
Cdnb_leg dnb_leg vss {wire_cap*wire_scale}
.ends

.subckt cp up upb dn dnb code0 code1 code2 code3 code4 code5 code6 vctrl vdump vbn vbp vbpr vdd vss
* LEGS
Xleg0 up upb dn dnb code0 vctrl vdump vbn vbpr vdd vss cp_leg weight=1
Xleg1 up upb dn dnb code1 vctrl vdump vbn vbpr vdd vss cp_leg weight=2
Xleg2 up upb dn dnb code2 vctrl vdump vbn vbpr vdd vss cp_leg weight=4
Xleg3 up upb dn dnb code3 vctrl vdump vbn vbpr vdd vss cp_leg weight=8
Xleg4 up upb dn dnb code4 vctrl vdump vbn vbpr vdd vss cp_leg weight=16
Xleg5 up upb dn dnb code5 vctrl vdump vbn vbpr vdd vss cp_leg weight=32
Xleg6 up upb dn dnb code6 vctrl vdump vbn vbpr vdd vss cp_leg weight=64

* REPLICA
* One leg with its switches held on into the replica node, so that its drop is that of every leg in use.
Xreplica_leg vdd vss vdd vss vdd replica replica vbn vbpr vdd vss cp_leg weight=64 $ weight 64 keeps the replica's share of the mismatch under that of code 24's legs
Xreplica replica vctrl vbpr vbn vbp vdd vss cp_replica_amp
Cbpr vbpr vdd {25p*cap_scale} $ dominant pole of the replica loop, 15 pF rang at ff
Creplica replica vss {wire_cap*wire_scale}

* DUMP AMPLIFIER
Xfollow vctrl vdump vdump vbn vbp vdd vss cp_amp
Cdump vdump vss {2p*cap_scale} $ holds vdump while the amplifier slews
.ends
