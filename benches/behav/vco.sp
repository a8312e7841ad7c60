.subckt vco vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
* PHASE DEVIATION
* Only the deviation from behav_f0 is integrated, so the node stays small and keeps its precision.
* The integrator is held at zero in the operating point, where time is 0.
Bdev 0 dev I={behav_kvco}*(v(vctrl)-{behav_v0})*(time>0)
Cdev dev 0 1
Rdev dev 0 1e12

* EIGHT PHASES
Bp0 p0 vss V={vdd/2}*(1+tanh(6*sin(2*pi*({behav_f0}*time+v(dev)))))
Bp1 p1 vss V={vdd/2}*(1+tanh(6*sin(2*pi*({behav_f0}*time+v(dev)-0.125))))
Bp2 p2 vss V={vdd/2}*(1+tanh(6*sin(2*pi*({behav_f0}*time+v(dev)-0.25))))
Bp3 p3 vss V={vdd/2}*(1+tanh(6*sin(2*pi*({behav_f0}*time+v(dev)-0.375))))
Bp4 p4 vss V={vdd/2}*(1+tanh(6*sin(2*pi*({behav_f0}*time+v(dev)-0.5))))
Bp5 p5 vss V={vdd/2}*(1+tanh(6*sin(2*pi*({behav_f0}*time+v(dev)-0.625))))
Bp6 p6 vss V={vdd/2}*(1+tanh(6*sin(2*pi*({behav_f0}*time+v(dev)-0.75))))
Bp7 p7 vss V={vdd/2}*(1+tanh(6*sin(2*pi*({behav_f0}*time+v(dev)-0.875))))
.ends
