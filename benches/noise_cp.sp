cp output noise with UP on and with DN on, and the currents
.include header.spice
.include cells.spice
.include bench.spice
.option method=trap abstol=1e-10
* KLU gives wrong .noise results
.option sparse itl1=1000 gminsteps=50
.param bit0={vdd*(floor(code/1)-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*(floor(code/8)-2*floor(code/16))}
.param bit4={vdd*(floor(code/16)-2*floor(code/32))}
.param bit5={vdd*(floor(code/32)-2*floor(code/64))}
.param bit6={vdd*(floor(code/64)-2*floor(code/128))}

vdd vdd 0 {vdd} ac 1
vctrl vctrl 0 {vctrl_v}
vup up 0 0
vupb upb 0 {vdd}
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
* The operating point at ff converges only from some starting levels of the bias lines, which the script
* sets and, on a failed run, tries again with others.
.include nodeset.spice

* OUTPUT CURRENT AS A VOLTAGE
Hsense sense 0 vctrl 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
op
write pump_off.raw
let supply = v(vdd)
set vdd_val = "$&supply"
let ileak = i(vctrl)*1e9
set ileak_val = "$&ileak"
* The operating point with UP and DN both on does not converge at ff, so each side is taken alone.
alter vup dc = $vdd_val
alter vupb dc = 0
op
let iup = i(vctrl)*1e6
set iup_val = "$&iup"
noise v(sense) vdd dec 10 1k 1g
setplot previous
wrdata pump_noise_up.txt onoise_spectrum
alter vup dc = 0
alter vupb dc = $vdd_val
alter vdn dc = $vdd_val
alter vdnb dc = 0
op
let idn = -i(vctrl)*1e6
set idn_val = "$&idn"
noise v(sense) vdd dec 10 1k 1g
setplot previous
wrdata pump_noise_dn.txt onoise_spectrum
echo "iup_ua = $iup_val"
echo "idn_ua = $idn_val"
echo "leak_off_na = $ileak_val"
echo END_OF_RUN
.endc
.end
