cp_bias start-up from a supply ramp
.include header.spice
.include cells.spice
.include bench.spice
.option method=trap abstol=1e-10

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 100p {vdd})
xbias vbn vbp vdd 0 cp_bias

* UNIT COPY AT MID-RAIL
vn dn 0 {vdd/2}
Nn1 dn vbn 0 0 nmos_slvt nfin=2 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units

.control
set num_threads=1
tran 20p 1u 0 100p uic
meas tran i_final avg i(vn) from=0.9u to=1u
let iunit_ua = -i_final*1e6
let share = abs(i(vn)/i_final - 1)
meas tran t_settle when share=0.05 fall=last
let bias_start_ns = t_settle*1e9
echo "iunit_ua = $&iunit_ua"
echo "bias_start_ns = $&bias_start_ns"
echo END_OF_RUN
.endc
.end
