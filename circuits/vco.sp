.subckt vco_stage inp inn outp outn vctrl vtrack vdd vss
* DRIVERS
* The drivers and the latch are lvt. No rvt sizing reached both 27% above vdd/2 and 3.4 GHz in band 0 at ss.
Nmdp0 outp inp vdd vdd pmos_lvt nfin=64 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(16),1)} $ driver, 16 units
Nmdn0 outp inp tail vss nmos_lvt nfin=48 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ driver, 8 units
Nmcp0 outn inn vdd vdd pmos_lvt nfin=64 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(16),1)} $ driver, 16 units
Nmcn0 outn inn tail vss nmos_lvt nfin=48 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ driver, 8 units

* LATCH
* The pair is as strong as the driver, because a weaker pair lets the ring hold the 0,1,0,1 pattern.
Nmlp0 outn outp vdd vdd pmos_lvt nfin=64 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(16),1)} $ as strong as the driver, breaks the latched pattern, 16 units
Nmln0 outn outp tail vss nmos_lvt nfin=48 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ as strong as the driver, breaks the latched pattern, 8 units
Nmkp0 outp outn vdd vdd pmos_lvt nfin=64 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(16),1)} $ as strong as the driver, breaks the latched pattern, 16 units
Nmkn0 outp outn tail vss nmos_lvt nfin=48 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ as strong as the driver, breaks the latched pattern, 8 units

* STARVING
* vctrl takes each band at least 18% either side of its vdd/2 frequency at every corner (18.5% at ss), which covers
* half the widest band step and a count. The supply and temperature drift after lock is left to the tracking device.
* A starving current set through a resistor, tried as an ideal source, cut the ff to ss spread at vdd/2 to 1.29 in
* band 0 and 2.17 in band 15 (1.66 and 2.96 with the 26-fin control device). The resistor and the bank still move
* with the process, and the source would need an amplifier whose noise and offset reach the ring.
* The control device is slvt because an lvt device is still nearly off at 0.2 V and flattens the bottom of every band.
* The tracking device is the control device's own kind, so at its reset level of vdd/2 the pair acts as one device
* and the ratio of their gains is near the ratio of their fins. The floor was halved to give the tracking device
* its reach, and the starving fins grew from 26 to 36 to hold band 0 at ss above 3.4 GHz.
Nmt0 tail vctrl vss vss nmos_slvt nfin=16 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ control, 8 units
Nmk0 tail vtrack vss vss nmos_slvt nfin=20 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(10),1)} $ tracking, undoes the ring's 1.29 rise cooled at ss and its 1.31 fall heated at ff, 10 units
Nmb0 tail vdd vss vss nmos_rvt nfin=4 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(4),1)} $ always-on floor, rvt so that the control and tracking devices set the reach, 4 units
Ctail tail vss {wire_cap*wire_scale}
.ends vco_stage

.subckt vco_bank node band0 band1 band2 band3 vss
* A high band bit grounds its capacitor, so band 0 is the fastest.
* The top bit carries 10 units rather than 8, so band 15 stays below 1.5 GHz at ff at vdd/2. Bands 7 and 8 are three units apart.
Cb0 node s0 {1*8.0f*cap_scale} $ 1 unit, puts band 15 at 1.42 GHz at ff at vdd/2
Cb1 node s1 {2*8.0f*cap_scale} $ 2 units
Cb2 node s2 {4*8.0f*cap_scale} $ 4 units
Cb3 node s3 {10*8.0f*cap_scale} $ two units heavy, lowers band 15 at ff
Nms0 s0 band0 vss vss nmos_rvt nfin=6 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ fins follow the weight
Nms1 s1 band1 vss vss nmos_rvt nfin=12 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ fins follow the weight
Nms2 s2 band2 vss vss nmos_rvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ fins follow the weight
Nms3 s3 band3 vss vss nmos_rvt nfin=60 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ fins follow the weight
Cs0 s0 vss {wire_cap*wire_scale}
Cs1 s1 vss {wire_cap*wire_scale}
Cs2 s2 vss {wire_cap*wire_scale}
Cs3 s3 vss {wire_cap*wire_scale}
.ends vco_bank

.subckt vco vctrl vtrack band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
* RING
* Stage k drives pk and pk+4 from pk+3 and pk-1, so pk lags p0 by k times 45 degrees.
Xstage0 p3 p7 p0 p4 vctrl vtrack vdd vss vco_stage
Xstage1 p4 p0 p1 p5 vctrl vtrack vdd vss vco_stage
Xstage2 p5 p1 p2 p6 vctrl vtrack vdd vss vco_stage
Xstage3 p6 p2 p3 p7 vctrl vtrack vdd vss vco_stage

* BAND BANK
Xbank0 p0 band0 band1 band2 band3 vss vco_bank
Xbank1 p1 band0 band1 band2 band3 vss vco_bank
Xbank2 p2 band0 band1 band2 band3 vss vco_bank
Xbank3 p3 band0 band1 band2 band3 vss vco_bank
Xbank4 p4 band0 band1 band2 band3 vss vco_bank
Xbank5 p5 band0 band1 band2 band3 vss vco_bank
Xbank6 p6 band0 band1 band2 band3 vss vco_bank
Xbank7 p7 band0 band1 band2 band3 vss vco_bank
.ends vco
