cp_bias operating point
.include header.spice
.include cells.spice
.include bench.spice
.option method=trap abstol=1e-10
vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 cp_bias
* UNIT COPIES AT MID-RAIL
vn dn 0 {vdd/2}
vp dp 0 {vdd/2}
Nn1 dn vbn 0 0 nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn2 dn vbn 0 0 nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1 dp vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2 dp vbp vdd vdd pmos_slvt nfin=1 l=500n delvtrand={mismatch*agauss(0,vt_sigma,1)}
.control
set num_threads=1
op
let iun = -i(vn)*1e6
let iup = i(vp)*1e6
let ib = -i(vdd)*1e6
print iun iup ib v(vbn) v(vbp)
echo "iunit_n_ua = $&iun"
echo "iunit_p_ua = $&iup"
echo "bias_supply_ua = $&ib"
* start-up from a dead state
tran 10p 200n uic
meas tran vbn_end find v(vbn) at=199n
echo END_OF_RUN
.endc
.end
