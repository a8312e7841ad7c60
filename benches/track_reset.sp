tracking path reset from the ends of its usable range
.include header.spice
.include cells.spice
.param start_low_v=0.05 start_high_v=0.65 t_stop=1u
.include bench.spice

* SUPPLIES
Vtrack_supply vdd_track 0 {vdd}
Vbias_supply vdd_bias 0 {vdd}
Xbias vbn vbp vdd_bias 0 cp_bias

* RESET FROM EACH END
* track_en is low throughout, as it is from the edge on which it falls. The capacitor of each copy starts at one
* end of the usable range and vctrl sits at vdd/2.
Ven track_en_src 0 0
Ren track_en_src track_en 1k
Cen track_en 0 10f
Vctrl ctrl_src 0 {vdd/2}
Rctrl ctrl_src ctrl {1.3k*res_scale}
.ic v(track_low)={start_low_v} v(track_high)={start_high_v}

* BLOCKS AND RING LOADS
Xlow ctrl track_low track_en vbn vdd_track 0 track
Xhigh ctrl track_high track_en vbn vdd_track 0 track
Nload_low 0 track_low 0 0 nmos_slvt nfin=80 l=42n $ the four tracking devices of the ring
Nload_high 0 track_high 0 0 nmos_slvt nfin=80 l=42n

.option method=trap
.tran 50p {t_stop} 0 1n

.control
set num_threads=1
run
wrdata track_reset.txt v(track_low) v(track_high)
meas tran vdd_v find v(vdd_track) at=1n
meas tran start_low_v find v(track_low) at=0
meas tran start_high_v find v(track_high) at=0
echo "vdd_v = $&vdd_v"
echo "start_low_v = $&start_low_v"
echo "start_high_v = $&start_high_v"
echo END_OF_RUN
.endc
.end
