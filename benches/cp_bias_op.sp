cp_bias operating point
.include header.spice
.include cells.spice
.include bench.spice
.option method=trap abstol=1e-10
vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 cp_bias

* CODE 24 COPIES AT MID-RAIL
* A copy of the least code's size, so that its own offset is small against the bias's spread.
vn dn 0 {vdd/2}
vp dp 0 {vdd/2}
Nn24 dn vbn 0 0 nmos_slvt nfin=48 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(48),1)} $ 48 units
Np24 dp vbp vdd vdd pmos_slvt nfin=48 l=500n delvtrand={mismatch*agauss(0,vt_sigma/sqrt(48),1)} $ 48 units

.control
set num_threads=1
op
let iun = -i(vn)*1e6/24
let iup = i(vp)*1e6/24
let ib = -i(vdd)*1e6 - 24*iup
let start_mv = v(xbias.start)*1e3
echo "iunit_n_ua = $&iun"
echo "iunit_p_ua = $&iup"
echo "bias_supply_ua = $&ib"
echo "start_mv = $&start_mv"
echo END_OF_RUN
.endc
.end
