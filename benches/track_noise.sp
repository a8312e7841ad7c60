tracking path output noise
.include header.spice
.include cells.spice
.include bench.spice
* KLU gives wrong .noise results
.option sparse

Vdd vdd 0 {vdd} ac 1
Xbias vbn vbp vdd 0 cp_bias
* vctrl is held at vdd/2 by a source, because the filter's own noise is counted with the filter.
Vctrl vctrl 0 {vdd/2}
Ven track_en 0 {vdd}
* A source holds vtrack at vdd/2, and its current is the short-circuit output current.
Vout vtrack 0 {vdd/2}
Nring_load 0 vtrack 0 0 nmos_slvt nfin=80 l=42n $ the four tracking devices of the ring
Xtrack vctrl vtrack track_en vbn vdd 0 track

* OUTPUT CURRENT AS A VOLTAGE
Hsense sense 0 vout 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_out_na = i(vout)*1e9
echo "i_out_na = $&i_out_na"
noise v(sense) vdd dec 10 1k 1g
setplot previous
wrdata track_noise.txt onoise_spectrum
echo END_OF_RUN
.endc
.end
