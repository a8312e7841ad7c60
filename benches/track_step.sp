tracking path reset and integration
.include header.spice
.include cells.spice
.param t_release=400n t_stop=3u drive=30m
.include bench.spice

* SUPPLIES
Vtrack_supply vdd_track 0 {vdd}
Vbias_supply vdd_bias 0 {vdd}
Xbias vbn vbp vdd_bias 0 cp_bias

* RESET, THEN TRACKING
* track_en is low until t_release. Copy up starts at the output's low end and is then driven to integrate up,
* copy down starts at the high end and integrates down.
Ven track_en_src 0 PWL(0 0 {t_release} 0 {t_release+20p} {vdd})
Ren track_en_src track_en 1k
Cen track_en 0 10f
Vctrl_up ctrl_up_src 0 {vdd/2+drive}
Rctrl_up ctrl_up_src ctrl_up {1.3k*res_scale}
Vctrl_down ctrl_down_src 0 {vdd/2-drive}
Rctrl_down ctrl_down_src ctrl_down {1.3k*res_scale}
.ic v(track_up)=0.1 v(track_down)={vdd-0.1}

* BLOCKS AND RING LOADS
Xup ctrl_up track_up track_en vbn vdd_track 0 track
Xdown ctrl_down track_down track_en vbn vdd_track 0 track
Nload_up 0 track_up 0 0 nmos_slvt nfin=80 l=42n $ the four tracking devices of the ring
Nload_down 0 track_down 0 0 nmos_slvt nfin=80 l=42n

.option method=trap
.tran 100p {t_stop} 0 2n

.control
set num_threads=1
run
wrdata track_step.txt v(track_up) v(track_down)
meas tran vdd_v find v(vdd_track) at=1n
echo "vdd_v = $&vdd_v"
echo END_OF_RUN
.endc
.end
