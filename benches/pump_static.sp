edeclk static phase of the PFD, pump and filter
.include header.spice
.include cells.spice
.include bench.spice
.include schedule.spice

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE AND FEEDBACK
* Both clocks come from one source waveform and pass through a reference buffer each, so that the PFD sees
* alike edges, and the phase is read at the PFD pins. The sources drive the buffers directly, since an RC at
* their inputs stalled the time step.
Xrefbuf ref_src refclk vdd 0 refbuf
Xfbbuf fb_src fb vdd 0 refbuf

* CODES AND CONTROLS
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k
Rcode4 code4_src code4 1k
Rcode5 code5_src code5 1k
Rcode6 code6_src code6 1k
Rpfd_en pfd_en_src pfd_en 1k
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f
Ccode6 code6 0 10f
Cpfd_en pfd_en 0 10f
Vpreset preset 0 0
Vgain_up gain_up 0 0
Vgain_dn gain_dn 0 0

* DEVICE UNDER TEST
Xpfd refclk fb pfd_en vbn up upb dn dnb vdd 0 pfd
Xbias vbn vbp vdd 0 cp_bias
Xcp up upb dn dnb code0 code1 code2 code3 code4 code5 code6 vctrl vdump vbn vbp vbpr vdd 0 cp
Xlpf vctrl vdump preset gain_up gain_dn vbn vbpr vdd 0 lpf

* WIRE LOAD
Cw_refclk refclk 0 {wire_cap*wire_scale}
Cw_fb fb 0 {wire_cap*wire_scale}
Cw_up up 0 {wire_cap*wire_scale}
Cw_upb upb 0 {wire_cap*wire_scale}
Cw_dn dn 0 {wire_cap*wire_scale}
Cw_dnb dnb 0 {wire_cap*wire_scale}
Cw_vbn vbn 0 {wire_cap*wire_scale}
Cw_vbp vbp 0 {wire_cap*wire_scale}
Cw_vbpr vbpr 0 {wire_cap*wire_scale}
Cw_vdump vdump 0 {wire_cap*wire_scale}
Cw_vctrl vctrl 0 {wire_cap*wire_scale}
Cring vctrl 0 {20f*cap_scale} $ gates of the ring's control devices

* LEVEL HOLD
* While the pump is held, both filter nodes are pulled to the level through 1 ohm.
* With hold at zero the sources carry no current at all, so they add no leakage to the filter.
Bhold_ctrl vctrl 0 I={v(hold)*(v(vctrl)-v(level))}
Bhold_zero xlpf.zero 0 I={v(hold)*(v(xlpf.zero)-v(level))}

* STEP PACING
* Breakpoints every 20 ps from 60 ps before the measured edge keep the step short as the edge arrives, and the
* step grows to its largest while the pump is held. Without them, or at 40 ps, the UP current read 0.7 to 0.9%
* high against a converged run.
Rpace pace 0 1k

* START
* Each block starts from its own operating point with the clocks low, the PFD enabled and cleared and the
* filter held, which is the state that a long settling reaches. Every node is set near the nominal point of
* the same block, from which a seed's point takes a few Newton iterations. Without nodesets ngspice took about
* 800 by gmin stepping, against about 1100 for the whole transient, and put the enabled PFD's reset loop at
* mid-rail. A run with start_only set writes its point and runs no transient.
.include nodeset.spice
.csparam start_only={start_only}

* Trap's default charge tolerance is larger than the charge on a PFD node, which let the step grow across
* the PFD's edges and stall. 1e-17 C still stalled one ff seed on a falling reference edge, so it is 1e-18 C.
* A converged run (a hundredth of reltol, abstol and chgtol, breakpoints every 2.5 ps) reads every case within
* 0.1 ps and 0.4% of UP of these settings on four seeds. 3e-18 C, trtol=12 or gear moved a case by 0.13 to 0.4 ps,
* and reltol=2e-3 stalled.
.option method=trap rshunt=1e9 abstol=1e-10 vntol=1e-5 chgtol=1e-18
.tran 1p {t_stop} 0 {step_max}

* Only the written vectors are kept: the clocks at the PFD pins, the filter, the PFD's outputs and reset, the
* slow nodes, and each leg's source drain currents, which give the UP and DN currents of the enabled legs.
.save v(refclk) v(fb) v(vctrl) v(xlpf.zero) v(up) v(dn) v(xpfd.rstd) v(vbn) v(vbp) v(vbpr) v(vdump)
.save @n.xcp.xleg0.nsource_p[ids] @n.xcp.xleg0.nsource_n[ids] @n.xcp.xleg1.nsource_p[ids] @n.xcp.xleg1.nsource_n[ids]
.save @n.xcp.xleg2.nsource_p[ids] @n.xcp.xleg2.nsource_n[ids] @n.xcp.xleg3.nsource_p[ids] @n.xcp.xleg3.nsource_n[ids]
.save @n.xcp.xleg4.nsource_p[ids] @n.xcp.xleg4.nsource_n[ids] @n.xcp.xleg5.nsource_p[ids] @n.xcp.xleg5.nsource_n[ids]
.save @n.xcp.xleg6.nsource_p[ids] @n.xcp.xleg6.nsource_n[ids]

.control
set num_threads=1
if start_only > 0
  set filetype=ascii
  save all
  op
  write start_point.raw
else
  run
  let c1_f = @c.xlpf.c1[capacitance]
  let c2_f = @c.xlpf.c2[capacitance]
  echo "c1_f = $&c1_f"
  echo "c2_f = $&c2_f"
  wrdata static_wave.txt v(refclk) v(fb) v(vctrl) v(xlpf.zero) v(up) v(dn) v(xpfd.rstd)
  wrdata slow_wave.txt v(vbn) v(vbp) v(vbpr) v(vdump)
  wrdata source_wave.txt @n.xcp.xleg0.nsource_p[ids] @n.xcp.xleg0.nsource_n[ids] @n.xcp.xleg1.nsource_p[ids] @n.xcp.xleg1.nsource_n[ids] @n.xcp.xleg2.nsource_p[ids] @n.xcp.xleg2.nsource_n[ids] @n.xcp.xleg3.nsource_p[ids] @n.xcp.xleg3.nsource_n[ids] @n.xcp.xleg4.nsource_p[ids] @n.xcp.xleg4.nsource_n[ids] @n.xcp.xleg5.nsource_p[ids] @n.xcp.xleg5.nsource_n[ids] @n.xcp.xleg6.nsource_p[ids] @n.xcp.xleg6.nsource_n[ids]
end
echo END_OF_RUN
.endc
.end
