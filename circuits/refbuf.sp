.subckt refbuf in out vdd vss
* INPUT STAGE
Nm1 mid in vdd vdd pmos_rvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the reference pad
Nm2 mid in vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* OUTPUT STAGE
Nm3 out mid vdd vdd pmos_rvt nfin=6 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ rise under 20 ps at ss into the PFD and logic clock pin
Nm4 out mid vss vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}

Cmid mid vss {wire_cap*wire_scale}
.ends refbuf
