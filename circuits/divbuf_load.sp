.subckt divbuf_load in vdd vss
Nmip0 mid in vdd vdd pmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ copy of the divbuf input stage, 2 units
Nmin0 mid in vss vss nmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ copy of the divbuf input stage, 2 units
Cmid mid vss {wire_cap*wire_scale}
.ends divbuf_load
