cp parked charge per pulse
.include header.spice
.include cells.spice
.include bench.spice
.option method=trap abstol=1e-10
.param bit0={vdd*(floor(code/1)-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*(floor(code/8)-2*floor(code/16))}
.param bit4={vdd*(floor(code/16)-2*floor(code/32))}
.param bit5={vdd*(floor(code/32)-2*floor(code/64))}
.param bit6={vdd*(floor(code/64)-2*floor(code/128))}

* SUPPLY RAMP
* The operating point does not converge at ff for every code, so the run starts from a ramp.
vdd vdd 0 pwl(0 0 1n {vdd})
vctrl vctrl 0 pwl(0 0 1n {vctrl_v})
vc0 c0 0 pwl(0 0 1n {bit0})
vc1 c1 0 pwl(0 0 1n {bit1})
vc2 c2 0 pwl(0 0 1n {bit2})
vc3 c3 0 pwl(0 0 1n {bit3})
vc4 c4 0 pwl(0 0 1n {bit4})
vc5 c5 0 pwl(0 0 1n {bit5})
vc6 c6 0 pwl(0 0 1n {bit6})

* DUMP NODE FORCED 10 MV ABOVE VCTRL, THEN 10 MV BELOW
* The source overrides the follower, so the difference in charge per pulse between the two halves is the
* parked charge for 20 mV, with the pump's own mismatch and switch charge taken out.
vdump vdump 0 pwl(0 0 1n {vctrl_v+0.01} 2850n {vctrl_v+0.01} 2850.1n {vctrl_v-0.01})

* EQUAL UP AND DN PULSES AT 400 MHZ FROM 2.8 US
* The replica amplifier slews vbpr down from the supply in up to 1.7 us at ss, so the pulses start late.
vup up 0 pulse(0 {vdd} 2800n 20p 20p 100p 2.5n)
vupb upb 0 pulse({vdd} 0 2800n 20p 20p 100p 2.5n)
vdn dn 0 pulse(0 {vdd} 2800n 20p 20p 100p 2.5n)
vdnb dnb 0 pulse({vdd} 0 2800n 20p 20p 100p 2.5n)

xbias vbn vbp vdd 0 cp_bias
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 c6 vctrl vdump vbn vbp vbpr vdd 0 cp

.control
set num_threads=1
tran 2p 2900n 0 50p uic
meas tran charge_above integ i(vctrl) from=2825n to=2850n
meas tran charge_below integ i(vctrl) from=2875n to=2900n
let parked_af_per_mv = (charge_above-charge_below)/10/20*1e18
let pump_fc = (charge_above+charge_below)/20*1e15
echo "parked_af_per_mv = $&parked_af_per_mv"
echo "pulse_charge_fc = $&pump_fc"
echo END_OF_RUN
.endc
.end
