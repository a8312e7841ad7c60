.subckt divbuf_load in vdd vss
Nmip0 mid in vdd vdd pmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ copy of the divbuf input stage
Nmip1 mid in vdd vdd pmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ copy of the divbuf input stage
Nmin0 mid in vss vss nmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ copy of the divbuf input stage
Nmin1 mid in vss vss nmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ copy of the divbuf input stage
Cmid mid vss {wire_cap*wire_scale}
.ends divbuf_load
