tracking path at DC
.include header.spice
.include cells.spice
.include bench.spice

* SUPPLIES
* The block has its own supply so that its current reads apart from the bias.
Vtrack_supply vdd_track 0 {vdd}
Vbias_supply vdd_bias 0 {vdd}
Xbias vbn vbp vdd_bias 0 cp_bias

* INPUTS
Vctrl vctrl_src 0 {vdd/2}
Rctrl vctrl_src vctrl {1.3k*res_scale}
Ven track_en_src 0 {vdd}
Ren track_en_src track_en 1k
Cen track_en 0 10f

* OUTPUT
* A source holds vtrack, and its current is the net current onto the capacitor, positive into the source.
Vout vtrack 0 {vdd/2}

* RING LOAD ON VTRACK
Nring_load 0 vtrack 0 0 nmos_slvt nfin=80 l=42n $ the four tracking devices of the ring

Xtrack vctrl vtrack track_en vbn vdd_track 0 track

.control
set num_threads=1
* Figures that later analyses need are kept in the const plot, which every plot can read.
op
let supply = v(vdd_track)
let draw = -i(vtrack_supply)
setplot const
let vdd_v = op1.supply
let i_track_ua = op1.draw*1e6
let mid = vdd_v/2

* TRANSCONDUCTANCE
let low = mid - 0.06
let high = mid + 0.06
dc vctrl $&low $&high 2m
wrdata track_gm.txt i(vout)

* OUTPUT RANGE, SOURCING AND SINKING
let drive = mid + 0.03
alter vctrl dc = $&drive
dc vout 0 $&vdd_v 5m
wrdata track_source.txt i(vout)
let drive = mid - 0.03
alter vctrl dc = $&drive
dc vout 0 $&vdd_v 5m
wrdata track_sink.txt i(vout)

* RESET
alter vctrl dc = $&mid
alter ven dc = 0
op
let i_reset_ua = -i(vtrack_supply)*1e6
echo "vdd_v = $&vdd_v"
echo "i_track_ua = $&i_track_ua"
echo "i_reset_ua = $&i_reset_ua"

* The level is read where the holding source carries no current. The divider's own node reads short of it,
* because the source at vdd/2 pulls it back through the switches (-1.08 mV at ss against -3.4 mV).
let low_reset = mid - 0.01
let high_reset = mid + 0.01
dc vout $&low_reset $&high_reset 0.1m
meas dc reset_level when i(vout)=0
let reset_mv = (reset_level - mid)*1e3
echo "reset_mv = $&reset_mv"

* LEAKAGE AT 125 C
* The corner's own process and supply, moved to the hot end, where leakage onto the capacitor is greatest.
alter ven dc = $&vdd_v
option temp=125
dc vctrl $&low $&high 2m
wrdata track_gm_hot.txt i(vout)
echo END_OF_RUN
.endc
.end
