.subckt cp_bias vbn vbp vdd vss
* START-UP
Nst1 start vbn vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ strong while vbn is low
Nst2 start vbn vss vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ about 4.8 uA against 0.5 uA from Nst1 once the core runs, 8 units
Nst3 core_gate start vbn vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ conducts only until the core runs

* CORE
Nd1 vbn vbn vss vss nmos_slvt nfin=32 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(32),1)} $ pump n unit density, 32 units
Nk1 core_gate vbn src vss nmos_slvt nfin=2048 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2048),1)} $ K of 64, 2048 units
Rs src vss {10.4k*res_scale}

* CORE MIRROR
* The mirror's offset copies straight into vbn, so its devices run at a quarter of the pump density and their
* sources are degenerated. The resistors stay at 2 kOhm because larger ones take the headroom of Nk1 at ss and
* 125 C and flatten the unit current's rise with temperature, which offsets the ring's falling gain as a locked loop heats.
Rmirror vdd mirror_source {2k*res_scale}
Rdiode vdd diode_source {2k*res_scale}
Npm1 vbn core_gate mirror_source vdd pmos_slvt nfin=128 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(128),1)} $ 128 units
Npd1 core_gate core_gate diode_source vdd pmos_slvt nfin=128 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(128),1)} $ 128 units

* VBP BRANCH
Nvbp_copy vbp vbn vss vss nmos_slvt nfin=32 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(32),1)} $ 32 units
Nvbp_diode vbp vbp vdd vdd pmos_slvt nfin=32 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(32),1)} $ pump p unit density, 32 units

* BIAS LINE DECOUPLING
Cvbn vbn vss {1p*cap_scale} $ takes the charge of a gain-step gate line as it is switched on
Cvbp vbp vdd {1p*cap_scale}

Cstart start vss {wire_cap*wire_scale}
Cstart_slow start vss {20f*cap_scale} $ the bare node stalled the time step at ff as the start device let go
Csrc src vss {wire_cap*wire_scale}
Ccore_gate core_gate vss {wire_cap*wire_scale}
Cmirror_source mirror_source vss {wire_cap*wire_scale}
Cdiode_source diode_source vss {wire_cap*wire_scale}
.ends
