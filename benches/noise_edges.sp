refbuf output stage noise at the switching point
.include header.spice
.include cells.spice
.include bench.spice
* KLU gives wrong .noise results
.option sparse

Vdd vdd 0 {vdd} ac 1

* PULL-DOWN AND PULL-UP, EACH HELD AT HALF SUPPLY
Vin_fall in_fall 0 0
Vout_fall out_fall 0 {vdd/2}
Xfall in_fall out_fall vdd 0 refbuf
Hfall sense_fall 0 Vout_fall 1
Vin_rise in_rise 0 {vdd}
Vout_rise out_rise 0 {vdd/2}
Xrise in_rise out_rise vdd 0 refbuf
Hrise sense_rise 0 Vout_rise 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_fall = -i(Vout_fall)*1e6
let i_rise = i(Vout_rise)*1e6
echo "i_fall_ua = $&i_fall"
echo "i_rise_ua = $&i_rise"
noise v(sense_fall) vdd dec 10 1k 1g
setplot previous
wrdata edge_noise_fall.txt onoise_spectrum
noise v(sense_rise) vdd dec 10 1k 1g
setplot previous
wrdata edge_noise_rise.txt onoise_spectrum
echo END_OF_RUN
.endc
.end
