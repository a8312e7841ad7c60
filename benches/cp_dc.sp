cp DC currents, dump offset, bias and gain step from a supply ramp
* The seed option goes ahead of the header's, because ngspice keeps the first seed option it meets.
.include seed.spice
.include header.spice
.include cells.spice
.include bench.spice
.option method=trap abstol=1e-10
.param bit0a={vdd*(floor(code_a/1)-2*floor(code_a/2))} bit0b={vdd*(floor(code_b/1)-2*floor(code_b/2))} bit0c={vdd*(floor(code_c/1)-2*floor(code_c/2))}
.param bit1a={vdd*(floor(code_a/2)-2*floor(code_a/4))} bit1b={vdd*(floor(code_b/2)-2*floor(code_b/4))} bit1c={vdd*(floor(code_c/2)-2*floor(code_c/4))}
.param bit2a={vdd*(floor(code_a/4)-2*floor(code_a/8))} bit2b={vdd*(floor(code_b/4)-2*floor(code_b/8))} bit2c={vdd*(floor(code_c/4)-2*floor(code_c/8))}
.param bit3a={vdd*(floor(code_a/8)-2*floor(code_a/16))} bit3b={vdd*(floor(code_b/8)-2*floor(code_b/16))} bit3c={vdd*(floor(code_c/8)-2*floor(code_c/16))}
.param bit4a={vdd*(floor(code_a/16)-2*floor(code_a/32))} bit4b={vdd*(floor(code_b/16)-2*floor(code_b/32))} bit4c={vdd*(floor(code_c/16)-2*floor(code_c/32))}
.param bit5a={vdd*(floor(code_a/32)-2*floor(code_a/64))} bit5b={vdd*(floor(code_b/32)-2*floor(code_b/64))} bit5c={vdd*(floor(code_c/32)-2*floor(code_c/64))}
.param bit6a={vdd*(floor(code_a/64)-2*floor(code_a/128))} bit6b={vdd*(floor(code_b/64)-2*floor(code_b/128))} bit6c={vdd*(floor(code_c/64)-2*floor(code_c/128))}

* SUPPLY RAMP
* The operating point does not converge at ff for every seed, so the run starts from a ramp and holds
* each state for 300 ns or more. The bias takes up to 1.5 us to start, so the first reading is at 2.5 us.
* Ramps of 1 ns and then 10 ns stalled the time step on the bias start node at ff, so the ramp takes 100 ns.
vdd vdd 0 pwl(0 0 100n {vdd})
vctrl vctrl 0 pwl(0 0 100n {vctrl_v})

* CODE A UNTIL 3.1 US, CODE B UNTIL 4.2 US, THEN CODE C
vc0 c0 0 pwl(0 0 100n {bit0a} 3100n {bit0a} 3100.05n {bit0b} 4200n {bit0b} 4200.05n {bit0c})
vc1 c1 0 pwl(0 0 100n {bit1a} 3100n {bit1a} 3100.05n {bit1b} 4200n {bit1b} 4200.05n {bit1c})
vc2 c2 0 pwl(0 0 100n {bit2a} 3100n {bit2a} 3100.05n {bit2b} 4200n {bit2b} 4200.05n {bit2c})
vc3 c3 0 pwl(0 0 100n {bit3a} 3100n {bit3a} 3100.05n {bit3b} 4200n {bit3b} 4200.05n {bit3c})
vc4 c4 0 pwl(0 0 100n {bit4a} 3100n {bit4a} 3100.05n {bit4b} 4200n {bit4b} 4200.05n {bit4c})
vc5 c5 0 pwl(0 0 100n {bit5a} 3100n {bit5a} 3100.05n {bit5b} 4200n {bit5b} 4200.05n {bit5c})
vc6 c6 0 pwl(0 0 100n {bit6a} 3100n {bit6a} 3100.05n {bit6b} 4200n {bit6b} 4200.05n {bit6c})

* OFF, UP, DN FOR EACH CODE
* Edges of 50 ps, because slower ones at code 125 stalled the time step at the bias start-up node.
vup up 0 pwl(0 0 2500n 0 2500.05n {vdd} 2800n {vdd} 2800.05n 0 3600n 0 3600.05n {vdd} 3900n {vdd} 3900.05n 0 4700n 0 4700.05n {vdd} 5000n {vdd} 5000.05n 0)
vupb upb 0 pwl(0 0 100n {vdd} 2500n {vdd} 2500.05n 0 2800n 0 2800.05n {vdd} 3600n {vdd} 3600.05n 0 3900n 0 3900.05n {vdd} 4700n {vdd} 4700.05n 0 5000n 0 5000.05n {vdd})
vdn dn 0 pwl(0 0 2800n 0 2800.05n {vdd} 3100n {vdd} 3100.05n 0 3900n 0 3900.05n {vdd} 4200n {vdd} 4200.05n 0 5000n 0 5000.05n {vdd} 5300n {vdd} 5300.05n 0)
vdnb dnb 0 pwl(0 0 100n {vdd} 2800n {vdd} 2800.05n 0 3100n 0 3100.05n {vdd} 3900n {vdd} 3900.05n 0 4200n 0 4200.05n {vdd} 5000n {vdd} 5000.05n 0 5300n 0 5300.05n {vdd})

xbias vbn vbp vdd 0 cp_bias
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 c6 vctrl vdump vbn vbp vbpr vdd 0 cp

* UNIT COPY AT MID-RAIL
vunit unit 0 pwl(0 0 100n {vdd/2})
Nunit unit vbn 0 0 nmos_slvt nfin=2 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(2),1)} $ 2 units

* GAIN STEP ON A FILTER HELD IN PRESET
* The step current is the step in the preset level over the divider's resistance, which a known test
* current measures on the same instance. Sink from 4.2 us, source from 4.5 us, test current from 4.8 us,
* while the pump runs code C.
xlpf filter_ctrl filter_dump preset gain_up gain_dn vbn vbpr vdd 0 lpf
vfilter_dump filter_dump 0 pwl(0 0 100n {vdd/2})
vpreset preset 0 pwl(0 0 100n {vdd})
vgain_dn gain_dn 0 pwl(0 0 4200n 0 4200.05n {vdd} 4500n {vdd} 4500.05n 0)
vgain_up gain_up 0 pwl(0 0 4500n 0 4500.05n {vdd} 4800n {vdd} 4800.05n 0)
itest 0 filter_ctrl pwl(0 0 4800n 0 4800.05n 20u)

.control
set num_threads=1
tran 100p 5300n 0 1n uic
let offset = (v(vdump)-v(vctrl))*1e3
let ictrl = i(vctrl)*1e6
meas tran off_a avg offset from=2470n to=2500n
meas tran up_offset_a avg offset from=2770n to=2800n
meas tran up_a avg ictrl from=2770n to=2800n
meas tran replica_a avg v(xcp.replica) from=2770n to=2800n
meas tran ctrl_a avg v(vctrl) from=2770n to=2800n
meas tran dn_offset_a avg offset from=3070n to=3100n
meas tran dn_a avg ictrl from=3070n to=3100n
meas tran off_b avg offset from=3570n to=3600n
meas tran up_offset_b avg offset from=3870n to=3900n
meas tran up_b avg ictrl from=3870n to=3900n
meas tran dn_offset_b avg offset from=4170n to=4200n
meas tran dn_b avg ictrl from=4170n to=4200n
meas tran off_c avg offset from=4670n to=4700n
meas tran up_offset_c avg offset from=4970n to=5000n
meas tran up_c avg ictrl from=4970n to=5000n
meas tran dn_offset_c avg offset from=5270n to=5300n
meas tran dn_c avg ictrl from=5270n to=5300n
meas tran iunit avg i(vunit) from=4170n to=4200n
meas tran level avg v(filter_ctrl) from=4170n to=4200n
meas tran level_sink avg v(filter_ctrl) from=4470n to=4500n
meas tran level_source avg v(filter_ctrl) from=4770n to=4800n
meas tran level_test avg v(filter_ctrl) from=5070n to=5100n
let idn_a = -dn_a
let idn_b = -dn_b
let idn_c = -dn_c
let iunit_ua = -iunit*1e6
let replica_mv = (replica_a-ctrl_a)*1e3
let ohm = (level_test-level)/20e-6
let sink_ua = (level-level_sink)/ohm*1e6
let source_ua = (level_source-level)/ohm*1e6
echo "iup_a_ua = $&up_a"
echo "idn_a_ua = $&idn_a"
echo "offset_off_a_mv = $&off_a"
echo "offset_up_a_mv = $&up_offset_a"
echo "offset_dn_a_mv = $&dn_offset_a"
echo "iup_b_ua = $&up_b"
echo "idn_b_ua = $&idn_b"
echo "offset_off_b_mv = $&off_b"
echo "offset_up_b_mv = $&up_offset_b"
echo "offset_dn_b_mv = $&dn_offset_b"
echo "iup_c_ua = $&up_c"
echo "idn_c_ua = $&idn_c"
echo "offset_off_c_mv = $&off_c"
echo "offset_up_c_mv = $&up_offset_c"
echo "offset_dn_c_mv = $&dn_offset_c"
echo "iunit_ua = $&iunit_ua"
echo "replica_offset_mv = $&replica_mv"
echo "divider_ohm = $&ohm"
echo "gain_sink_ua = $&sink_ua"
echo "gain_source_ua = $&source_ua"
echo END_OF_RUN
.endc
.end
