.subckt phase_buf in out vdd vss
* INPUT STAGE
Nmip0 mid in vdd vdd pmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmip1 mid in vdd vdd pmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmip2 mid in vdd vdd pmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmip3 mid in vdd vdd pmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmip4 mid in vdd vdd pmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmip5 mid in vdd vdd pmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmip6 mid in vdd vdd pmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmip7 mid in vdd vdd pmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmin0 mid in vss vss nmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmin1 mid in vss vss nmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmin2 mid in vss vss nmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmin3 mid in vss vss nmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmin4 mid in vss vss nmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmin5 mid in vss vss nmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmin6 mid in vss vss nmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node
Nmin7 mid in vss vss nmos_rvt nfin=1 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ light load on the ring node

* OUTPUT STAGE
Nmop0 out mid vdd vdd pmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmop1 out mid vdd vdd pmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmop2 out mid vdd vdd pmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmop3 out mid vdd vdd pmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmop4 out mid vdd vdd pmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmop5 out mid vdd vdd pmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmop6 out mid vdd vdd pmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmop7 out mid vdd vdd pmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmon0 out mid vss vss nmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmon1 out mid vss vss nmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmon2 out mid vss vss nmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmon3 out mid vss vss nmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmon4 out mid vss vss nmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmon5 out mid vss vss nmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmon6 out mid vss vss nmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Nmon7 out mid vss vss nmos_rvt nfin=2 l=42n delvtrand={mismatch*agauss(0,vt_sigma,1)} $ drives the spine stage
Cmid mid vss {wire_cap*wire_scale}
.ends phase_buf
