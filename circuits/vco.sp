.subckt vco_stage inp inn outp outn vctrl vdd vss
* DRIVERS
Nmdp0 outp inp vdd vdd pmos_rvt nfin=32 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ driver, 8 units
Nmdn0 outp inp tail vss nmos_rvt nfin=48 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ driver, 8 units
Nmcp0 outn inn vdd vdd pmos_rvt nfin=32 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ driver, 8 units
Nmcn0 outn inn tail vss nmos_rvt nfin=48 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ driver, 8 units

* LATCH
* The pair is as strong as the driver, because a weaker pair lets the ring hold the 0,1,0,1 pattern.
Nmlp0 outn outp vdd vdd pmos_rvt nfin=32 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ as strong as the driver, breaks the latched pattern, 8 units
Nmln0 outn outp tail vss nmos_rvt nfin=48 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ as strong as the driver, breaks the latched pattern, 8 units
Nmkp0 outp outn vdd vdd pmos_rvt nfin=32 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ as strong as the driver, breaks the latched pattern, 8 units
Nmkn0 outp outn tail vss nmos_rvt nfin=48 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ as strong as the driver, breaks the latched pattern, 8 units

* STARVING
* The control device is slvt because an lvt device is still nearly off at 0.2 V and flattens the bottom of every band.
Nmt0 tail vctrl vss vss nmos_slvt nfin=16 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ control, two fins to the floor's one, 8 units
Nmb0 tail vdd vss vss nmos_slvt nfin=8 l=42n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ always-on floor, holds KVCO near 1.35 f per volt, 8 units
Ctail tail vss {wire_cap*wire_scale}
.ends vco_stage

.subckt vco_bank node band0 band1 band2 band3 vss
* A high band bit grounds its capacitor, so band 0 is the fastest.
* The top bit carries 10 units rather than 8, so band 15 stays below 1.6 GHz at ff at vdd/2. Bands 7 and 8 are three units apart.
Cb0 node s0 {1*5.0f*cap_scale} $ 1 unit, puts band 2 at 3.18 GHz at vdd/2 at tt
Cb1 node s1 {2*5.0f*cap_scale} $ 2 units
Cb2 node s2 {4*5.0f*cap_scale} $ 4 units
Cb3 node s3 {10*5.0f*cap_scale} $ two units heavy, lowers band 15 at ff
Nms0 s0 band0 vss vss nmos_rvt nfin=6 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ fins follow the weight
Nms1 s1 band1 vss vss nmos_rvt nfin=12 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ fins follow the weight
Nms2 s2 band2 vss vss nmos_rvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ fins follow the weight
Nms3 s3 band3 vss vss nmos_rvt nfin=60 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ fins follow the weight
Cs0 s0 vss {wire_cap*wire_scale}
Cs1 s1 vss {wire_cap*wire_scale}
Cs2 s2 vss {wire_cap*wire_scale}
Cs3 s3 vss {wire_cap*wire_scale}
.ends vco_bank

.subckt vco vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
* RING
* Stage k drives pk and pk+4 from pk+3 and pk-1, so pk lags p0 by k times 45 degrees.
Xstage0 p3 p7 p0 p4 vctrl vdd vss vco_stage
Xstage1 p4 p0 p1 p5 vctrl vdd vss vco_stage
Xstage2 p5 p1 p2 p6 vctrl vdd vss vco_stage
Xstage3 p6 p2 p3 p7 vctrl vdd vss vco_stage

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
