.subckt pfd ref fb en vbn up upb dn dnb vdd vss
* INPUT INVERTERS
Nri_p refn ref vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ core triggers on the falling edge of refn
Nri_n refn ref vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nfi_p fbn fb vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nfi_n fbn fb vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* UP FLIP-FLOP
Nu1_pa un1 refn vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu1_pb un1 ubar vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu1_na un1 refn u1x vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu1_nb u1x ubar vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu2_pa un2 un1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu2_pb un2 un3 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu2_na un2 un1 u2x vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu2_nb u2x un3 vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu3_pa un3 un2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu3_pb un3 rstd vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu3_na un3 un2 u3x vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu3_nb u3x rstd vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu4_pa ubar un1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu4_pb ubar un2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu4_pc ubar rstd vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ lvt and wide, so that ubar follows rstd within a few ps
Nu4_na ubar un1 u4x vss nmos_lvt nfin=6 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ lvt stack lets the lagging side settle before the reset lands
Nu4_nb u4x un2 u4y vss nmos_lvt nfin=6 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nu4_nc u4y rstd vss vss nmos_lvt nfin=6 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* DN FLIP-FLOP
Nd1_pa dn1 fbn vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd1_pb dn1 dbar vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd1_na dn1 fbn d1x vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd1_nb d1x dbar vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd2_pa dn2 dn1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd2_pb dn2 dn3 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd2_na dn2 dn1 d2x vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd2_nb d2x dn3 vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd3_pa dn3 dn2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd3_pb dn3 rstd vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd3_na dn3 dn2 d3x vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd3_nb d3x rstd vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd4_pa dbar dn1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd4_pb dbar dn2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd4_pc dbar rstd vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd4_na dbar dn1 d4x vss nmos_lvt nfin=6 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd4_nb d4x dn2 d4y vss nmos_lvt nfin=6 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd4_nc d4y rstd vss vss nmos_lvt nfin=6 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* RESET DETECT
* Every gate from here to rstd is lvt, whose delay spreads less than rvt's from ff to ss.
Nr_pa ra un1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nr_pb ra un2 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nr_na ra un1 rx1 vss nmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ late input at the top of each stack
Nr_nb rx1 un2 vss vss nmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nr_pc rb dn1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nr_pd rb dn2 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nr_nc rb dn1 rx2 vss nmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nr_nd rx2 dn2 vss vss nmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nr_pe rx3 ra vdd vdd pmos_lvt nfin=5 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ mirrored stacks keep the reset onset the same for either input
Nr_pf rstp rb rx3 vdd pmos_lvt nfin=5 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nr_pg rx4 rb vdd vdd pmos_lvt nfin=5 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nr_ph rstp ra rx4 vdd pmos_lvt nfin=5 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nr_ne rstp ra vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nr_nf rstp rb vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* RESET DELAY
* A current from the pump's bias sets the delay, so that it does not grow with gate delay at ss.
Nstarve tail vbn vss vss nmos_slvt nfin=12 l=200n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(6),1)} $ slvt at the pump's bias holds about 5.6 uA a unit at every corner, 6 units
Ns_n rsn rstp tail vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ only the falling edge of rsn is starved
Ns_p rsn rstp vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ncap vss rsn vss vss nmos_rvt nfin=16 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ gate capacitance sets most of the ramp and moves little over corners
Nrs_p rs rsn vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ switches early in the ramp, while the starving device is still saturated
Nrs_n rs rsn vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrd_pa rdx enb vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrd_pb rstd rs rdx vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrd_na rstd rs vss vss nmos_lvt nfin=6 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrd_nb rstd enb vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ en low holds rstd low

* ENABLE
Nen_p enb en vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ off the reset path
Nen_n enb en vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* UP DRIVERS
Nua_p ua ubar vdd vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nua_n ua ubar vss vss nmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nub_p ub ua vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nub_n ub ua vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nuc_p up ub vdd vdd pmos_lvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ pump switch gates
Nuc_n up ub vss vss nmos_lvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nug_n ubar vdd uc vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ pass gate stands in for one inverter delay
Nug_p ubar vss uc vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nud_p ud uc vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nud_n ud uc vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nue_p upb ud vdd vdd pmos_lvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ pump switch gates
Nue_n upb ud vss vss nmos_lvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* DN DRIVERS
Nda_p da dbar vdd vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nda_n da dbar vss vss nmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ndb_p db da vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ndb_n db da vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ndc_p dn db vdd vdd pmos_lvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ pump switch gates
Ndc_n dn db vss vss nmos_lvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ndg_n dbar vdd dc vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ pass gate stands in for one inverter delay
Ndg_p dbar vss dc vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ndd_p dd dc vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ndd_n dd dc vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nde_p dnb dd vdd vdd pmos_lvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ pump switch gates
Nde_n dnb dd vss vss nmos_lvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* WIRING
Cd1x d1x vss {wire_cap*wire_scale}
Cd2x d2x vss {wire_cap*wire_scale}
Cd3x d3x vss {wire_cap*wire_scale}
Cd4x d4x vss {wire_cap*wire_scale}
Cd4y d4y vss {wire_cap*wire_scale}
Cda da vss {wire_cap*wire_scale}
Cdb db vss {wire_cap*wire_scale}
Cdbar dbar vss {wire_cap*wire_scale}
Cdc dc vss {wire_cap*wire_scale}
Cdd dd vss {wire_cap*wire_scale}
Cdn1 dn1 vss {wire_cap*wire_scale}
Cdn2 dn2 vss {wire_cap*wire_scale}
Cdn3 dn3 vss {wire_cap*wire_scale}
Cenb enb vss {wire_cap*wire_scale}
Cfbn fbn vss {wire_cap*wire_scale}
Cra ra vss {wire_cap*wire_scale}
Crb rb vss {wire_cap*wire_scale}
Crdx rdx vss {wire_cap*wire_scale}
Crefn refn vss {wire_cap*wire_scale}
Crs rs vss {wire_cap*wire_scale}
Crsn rsn vss {wire_cap*wire_scale}
Crstd rstd vss {wire_cap*wire_scale}
Crstp rstp vss {wire_cap*wire_scale}
Crx1 rx1 vss {wire_cap*wire_scale}
Crx2 rx2 vss {wire_cap*wire_scale}
Crx3 rx3 vss {wire_cap*wire_scale}
Crx4 rx4 vss {wire_cap*wire_scale}
Ctail tail vss {wire_cap*wire_scale}
Cu1x u1x vss {wire_cap*wire_scale}
Cu2x u2x vss {wire_cap*wire_scale}
Cu3x u3x vss {wire_cap*wire_scale}
Cu4x u4x vss {wire_cap*wire_scale}
Cu4y u4y vss {wire_cap*wire_scale}
Cua ua vss {wire_cap*wire_scale}
Cub ub vss {wire_cap*wire_scale}
Cubar ubar vss {wire_cap*wire_scale}
Cuc uc vss {wire_cap*wire_scale}
Cud ud vss {wire_cap*wire_scale}
Cun1 un1 vss {wire_cap*wire_scale}
Cun2 un2 vss {wire_cap*wire_scale}
Cun3 un3 vss {wire_cap*wire_scale}
.ends pfd
