.subckt cp_bias vbn vbp vdd vss
* START-UP
Nst1 start vss vdd vdd pmos_rvt nfin=1 l=2u delvtrand={mismatch*agauss(0,vt_sigma,1)} $ weak pull-up, Nst2 overrides it once vbn is up
Nst2 start vbn vss vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nst3 vbp start vbn vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ conducts only in the zero-current state

* DIODE BRANCH
Nd1 vbn vbn vss vss nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)} $ pump n unit
Nd2 vbn vbn vss vss nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd3 vbn vbn vss vss nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd4 vbn vbn vss vss nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd5 vbn vbn vss vss nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd6 vbn vbn vss vss nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd7 vbn vbn vss vss nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nd8 vbn vbn vss vss nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npm1 vbn vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ pump p unit
Npm2 vbn vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npm3 vbn vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npm4 vbn vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npm5 vbn vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npm6 vbn vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npm7 vbn vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npm8 vbn vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}

* DEGENERATED BRANCH
Nk1 vbp vbn src vss nmos_slvt nfin=4 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)} $ 32 fins against 8 gives K of 4
Nk2 vbp vbn src vss nmos_slvt nfin=4 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nk3 vbp vbn src vss nmos_slvt nfin=4 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nk4 vbp vbn src vss nmos_slvt nfin=4 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nk5 vbp vbn src vss nmos_slvt nfin=4 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nk6 vbp vbn src vss nmos_slvt nfin=4 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nk7 vbp vbn src vss nmos_slvt nfin=4 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nk8 vbp vbn src vss nmos_slvt nfin=4 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npd1 vbp vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ sets vbp at 0.6 uA a fin
Npd2 vbp vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npd3 vbp vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npd4 vbp vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npd5 vbp vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npd6 vbp vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npd7 vbp vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npd8 vbp vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Rs src vss {20k*res_scale}

* BIAS LINE DECOUPLING
Cvbn vbn vss {1p*cap_scale} $ takes the charge of a gain-step gate line as it is switched on
Cvbp vbp vdd {1p*cap_scale}

Cstart start vss {wire_cap*wire_scale}
Csrc src vss {wire_cap*wire_scale}
.ends
