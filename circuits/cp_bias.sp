.subckt cp_bias vbn vbp vdd vss
* START-UP
Nst1 start vss vdd vdd pmos_rvt nfin=1 l=2u delvtrand={mismatch*agauss(0,vt_sigma,1)} $ weak pull-up, Nst2 overrides it once vbn is up
Nst2 start vbn vss vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nst3 vbp start vbn vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ conducts only in the zero-current state

* DIODE BRANCH
Nd1 vbn vbn vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ pump n unit, 8 units
Npm1 vbn vbp vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ pump p unit, 8 units

* DEGENERATED BRANCH
Nk1 vbp vbn src vss nmos_slvt nfin=32 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 32 fins against 8 gives K of 4, 8 units
Npd1 vbp vbp vdd vdd pmos_slvt nfin=8 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ sets vbp at 0.6 uA a fin, 8 units
Rs src vss {20k*res_scale}

* BIAS LINE DECOUPLING
Cvbn vbn vss {1p*cap_scale} $ takes the charge of a gain-step gate line as it is switched on
Cvbp vbp vdd {1p*cap_scale}

Cstart start vss {wire_cap*wire_scale}
Csrc src vss {wire_cap*wire_scale}
.ends
