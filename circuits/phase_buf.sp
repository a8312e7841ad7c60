.subckt phase_buf in out vdd vss
* INPUT STAGE
Nmip0 mid in vdd vdd pmos_rvt nfin=8 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ light load on the ring node, 8 units
Nmin0 mid in vss vss nmos_rvt nfin=8 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ light load on the ring node, 8 units

* OUTPUT STAGE
Nmop0 out mid vdd vdd pmos_rvt nfin=16 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ drives the spine stage, 8 units
Nmon0 out mid vss vss nmos_rvt nfin=16 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ drives the spine stage, 8 units
Cmid mid vss {wire_cap*wire_scale}
.ends phase_buf
