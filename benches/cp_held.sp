cp held code at its operating point
.include header.spice
.include cells.spice
.include bench.spice
.option abstol=1e-10
.param bit0={vdd*(floor(code/1)-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*(floor(code/8)-2*floor(code/16))}
.param bit4={vdd*(floor(code/16)-2*floor(code/32))}
.param bit5={vdd*(floor(code/32)-2*floor(code/64))}
.param bit6={vdd*(floor(code/64)-2*floor(code/128))}

* SUPPLY AND LEVEL
* The operating point is used instead of the leg bench's supply ramp, whose time step stalls on the bias start
* node at ss and -40 C. At the three corners it gives the leg bench's currents at vdd/2 to four digits.
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl_v}

* UP ON, THEN DN ON
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vc0 c0 0 {bit0}
vc1 c1 0 {bit1}
vc2 c2 0 {bit2}
vc3 c3 0 {bit3}
vc4 c4 0 {bit4}
vc5 c5 0 {bit5}
vc6 c6 0 {bit6}

xbias vbn vbp vdd 0 cp_bias
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 c6 vctrl vdump vbn vbp vbpr vdd 0 cp
* A run whose operating point fails on one side is repeated with nodesets here at the levels that the other
* side reached, which each side writes out.
.include nodeset.spice

.control
set num_threads=1
set filetype=ascii
op
write held_up.raw
let iup_ua = i(vctrl)*1e6
let vdd_v = v(vdd)
alter vup dc = 0
alter vupb dc = $&vdd_v
alter vdn dc = $&vdd_v
alter vdnb dc = 0
op
write held_dn.raw
let idn_ua = -i(vctrl)*1e6
echo "iup_ua = $&op1.iup_ua"
echo "idn_ua = $&idn_ua"
echo END_OF_RUN
.endc
.end
