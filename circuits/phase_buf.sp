.subckt phase_buf in out vdd vss
* INPUT STAGE
* The ring node rises in a little over half the time it takes to fall, so it stays above vdd/2 for 57 to 59% of
* the cycle. The input stage switches at about 0.65 vdd to catch the slow fall early, and the output stage
* switches below vdd/2 to end the high phase early on the slow rise of mid. Together they bring the duty at the
* spine input from 60 to 63% down to about 52%. The 14 input fins load the ring node about as much as 16 rvt fins.
Nmip0 mid in vdd vdd pmos_slvt nfin=8 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ strong, raises the threshold, 8 units
Nmin0 mid in vss vss nmos_sram nfin=6 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(6),1)} $ weak, raises the threshold, 6 units

* OUTPUT STAGE
Nmop0 out mid vdd vdd pmos_rvt nfin=10 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(5),1)} $ weak, lowers the threshold, 5 units
Nmon0 out mid vss vss nmos_rvt nfin=22 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(11),1)} $ strong, lowers the threshold, 11 units
Cmid mid vss {wire_cap*wire_scale}
.ends phase_buf
