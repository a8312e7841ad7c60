.subckt divbuf in out vdd vss
* INPUT STAGE
Nmip0 mid in vdd vdd pmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ copied in divbuf_load, 2 units
Nmin0 mid in vss vss nmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ copied in divbuf_load, 2 units

* OUTPUT STAGE
Nmop out mid vdd vdd pmos_rvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ prescaler clock, about 4 fins
Nmon out mid vss vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ prescaler clock, about 4 fins
Cmid mid vss {wire_cap*wire_scale}
.ends divbuf
