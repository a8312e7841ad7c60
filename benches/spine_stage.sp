.subckt spine_stage in out vdd vss
Nmp out in vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ spine driver, 8 p-fins
Nmn out in vss vss nmos_rvt nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ spine driver, 8 n-fins
Cwire out vss {40f*cap_scale} $ spine wire
.ends spine_stage
