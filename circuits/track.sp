.subckt track vctrl vtrack track_en vbn vdd vss
* REFERENCE
Rhalf_top vdd half {400k*res_scale} $ 0.9 uA, the pair's gate draws nothing
Rhalf_bottom half vss {400k*res_scale}

* TRANSCONDUCTOR
* A symmetrical OTA whose output mirrors divide the pair's current by 10. The pair runs in weak inversion on one
* pump unit fin, so gm holds within the unit current's spread and absolute temperature.
Ntail tail vbn vss vss nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)} $ pump unit density, about 0.6 uA at every corner
Nin_ctrl load_a vctrl tail vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ weak inversion, leaves the tail 0.15 V at ss, 8 units
Nin_half load_b half tail vss nmos_slvt nfin=8 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(8),1)} $ 8 units
Nload_a load_a load_a vdd vdd pmos_slvt nfin=10 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(10),1)} $ 10 units
Nload_b load_b load_b vdd vdd pmos_slvt nfin=10 l=1u delvtrand={mismatch*agauss(0,vt_sigma/sqrt(10),1)} $ 10 units
Nout_p vtrack load_a vdd vdd pmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)} $ a tenth of the load, sets gm near 0.8 uS
Nturn_p turn load_b vdd vdd pmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)} $ a tenth of the load
Nturn_n turn turn vss vss nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nout_n vtrack turn vss vss nmos_slvt nfin=1 l=1u delvtrand={mismatch*agauss(0,vt_sigma,1)}

* CAPACITOR
Ctrack vtrack vss {18p*cap_scale} $ with gm and the ring's gain ratio, puts the tracking loop at 6 to 16 kHz

* RESET
* The reset divider draws current only while track_en is low. Its 1 kOhm and the switches bring vtrack from either
* end of its usable range to within 2 mV of its reset level in about 220 ns at ss, inside the 256 ns from
* track_en's fall to the first band count.
Ninv_n track_en_b track_en vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Ninv_p track_en_b track_en vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nrail_p top track_en vdd vdd pmos_rvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(32),1)} $ wider than the n rail, so that the reset level sits at vdd/2, 32 units
Rreset_top top reset {2k*res_scale}
Rreset_bottom reset bottom {2k*res_scale}
Nrail_n bottom track_en_b vss vss nmos_rvt nfin=24 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(24),1)} $ 24 units
Nswitch_n vtrack track_en_b reset vss nmos_rvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(32),1)} $ rvt, so the net current onto vtrack stays near 3 nA at ff and 125 C, 32 units
Nswitch_p vtrack track_en reset vdd pmos_rvt nfin=32 delvtrand={mismatch*agauss(0,vt_sigma/sqrt(32),1)} $ 32 units

Chalf half vss {wire_cap*wire_scale}
Ctail tail vss {wire_cap*wire_scale}
Cload_a load_a vss {wire_cap*wire_scale}
Cload_b load_b vss {wire_cap*wire_scale}
Cturn turn vss {wire_cap*wire_scale}
Ctrack_en_b track_en_b vss {wire_cap*wire_scale}
Ctop top vss {wire_cap*wire_scale}
Creset reset vss {wire_cap*wire_scale}
Cbottom bottom vss {wire_cap*wire_scale}
.ends
