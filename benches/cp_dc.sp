cp DC currents and dump offset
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
.param up_v={vdd*(mode==1)} dn_v={vdd*(mode==-1)}

vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl_v}
vup up 0 {up_v}
vupb upb 0 {vdd-up_v}
vdn dn 0 {dn_v}
vdnb dnb 0 {vdd-dn_v}
vc0 c0 0 {bit0}
vc1 c1 0 {bit1}
vc2 c2 0 {bit2}
vc3 c3 0 {bit3}
vc4 c4 0 {bit4}
vc5 c5 0 {bit5}
vc6 c6 0 {bit6}
xbias vbn vbp vdd 0 cp_bias
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 c6 vctrl vdump vbn vbp vbpr vdd 0 cp
.nodeset v(vdump)={vctrl_v} v(xcp.replica)={vctrl_v}

.control
set num_threads=1
op
let supply = v(vdd)
set vdd_val = "$&supply"
let ivctrl = i(vctrl)*1e6
let offset = (v(vdump)-v(vctrl))*1e3
echo "ivctrl_ua = $&ivctrl"
echo "dump_offset_mv = $&offset"
alter vup dc = $vdd_val
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdd_val
op
let iup = i(vctrl)*1e6
let offset_up = (v(vdump)-v(vctrl))*1e3
set iup_val = "$&iup"
set offset_up_val = "$&offset_up"
alter vup dc = 0
alter vupb dc = $vdd_val
alter vdn dc = $vdd_val
alter vdnb dc = 0
op
let idn = -i(vctrl)*1e6
let offset_dn = (v(vdump)-v(vctrl))*1e3
set idn_val = "$&idn"
set offset_dn_val = "$&offset_dn"
alter vdn dc = 0
alter vdnb dc = $vdd_val
op
let ileak = i(vctrl)*1e9
let offset_off = (v(vdump)-v(vctrl))*1e3
let updn = 200 * ( $iup_val - $idn_val ) / ( $iup_val + $idn_val )
echo "iup_ua = $iup_val"
echo "idn_ua = $idn_val"
echo "mismatch_pct = $&updn"
echo "leak_off_na = $&ileak"
echo "dump_offset_up_mv = $offset_up_val"
echo "dump_offset_dn_mv = $offset_dn_val"
echo "dump_offset_off_mv = $&offset_off"
echo END_OF_RUN
.endc
.end
