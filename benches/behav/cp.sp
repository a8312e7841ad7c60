.subckt cp up upb dn dnb code0 code1 code2 code3 code4 code5 code6 vctrl vdump vbn vbp vbpr vdd vss
* CODED CURRENT
Bcp vss vctrl I={behav_iunit}*((v(code0)>{vdd/2})+2*(v(code1)>{vdd/2})+4*(v(code2)>{vdd/2})+8*(v(code3)>{vdd/2})+16*(v(code4)>{vdd/2})+32*(v(code5)>{vdd/2})+64*(v(code6)>{vdd/2}))*(v(up)-v(dn))/{vdd}
Bdump vdump vss V=v(vctrl)
Rbpr vbpr vdd 1meg

* SWITCH GATE LOAD
* The transistor pump's steering gates load the PFD outputs, and an unloaded PFD output stalls the time step.
Cup up vss 2f
Cupb upb vss 2f
Cdn dn vss 2f
Cdnb dnb vss 2f
.ends
