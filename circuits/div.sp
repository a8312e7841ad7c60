.subckt div_tspc d clk qb vdd vss
* INPUT STAGE
Nm1 s1 d vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nm2 a clk s1 vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nm3 a d vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* PRECHARGE STAGE
Nm4 b clk vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nm5 b a s2 vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ b falls ahead of the output stage to keep the qb dip small
Nm6 s2 clk vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* OUTPUT STAGE
Nm7 qb b vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nm8 qb clk s3 vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nm9 s3 b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}

Cs1 s1 vss {wire_cap*wire_scale}
Ca a vss {wire_cap*wire_scale}
Cb b vss {wire_cap*wire_scale}
Cs2 s2 vss {wire_cap*wire_scale}
Cs3 s3 vss {wire_cap*wire_scale}
.ends div_tspc

.subckt div clk restart ratio0 ratio1 ratio2 fb vdd vss
* RATIO DECODE
Nk1_p tap2 ratio2 k1x vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ tap2 = ratio below 3
Nk1_pa k1x ratio1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nk1_pb k1x ratio0 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nk1_n tap2 ratio2 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nk1_na tap2 ratio1 k1y vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nk1_nb k1y ratio0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* FEEDBACK
* d1 = not(restart + tap2 q2 + q3 (ratio0 + ratio1 + ratio2 q1b) + q4 (ratio1 + ratio2)).
* The q3 q1b term breaks the second cycle that a plain four-stage twisted ring has at ratio 4.
Nf_nr d1 restart vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_n2 d1 q2 f2 vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_n2e f2 tap2 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_n3 d1 q3 f3 vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_n3e f3 ratio0 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_n3f f3 ratio1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_n3a f3 q1b f4 vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_n3b f4 ratio2 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_n4 d1 q4 f5 vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_n4a f5 ratio1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_n4b f5 ratio2 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_pr g1 restart vdd vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ up to seven-high stack, the ratio devices in it static
Nf_p4 g2 q4 g1 vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_p4a g5 ratio1 g1 vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_p4b g2 ratio2 g5 vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_p3 g3 q3 g2 vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_p3e g7 ratio0 g2 vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_p3f g6 ratio1 g7 vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_p3a g3 ratio2 g6 vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_p3b g3 q1b g6 vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_p2 d1 q2 g3 vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nf_p2e d1 tap2 g3 vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* TWISTED RING
Xs1 d1 clk q1b vdd vss div_tspc
Xs2 q1b clk q2 vdd vss div_tspc
Xs3 q2 clk q3b vdd vss div_tspc
Xs4 q3b clk q4 vdd vss div_tspc

* OUTPUTS
Nq3_p q3 q3b vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nq3_n q3 q3b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nfb_p fb q3b vdd vdd pmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)} $ PFD input and logic counter clock
Nfb_n fb q3b vss vss nmos_lvt nfin=3 delvtrand={mismatch*agauss(0,vt_sigma,1)}

Ctap2 tap2 vss {wire_cap*wire_scale}
Ck1x k1x vss {wire_cap*wire_scale}
Ck1y k1y vss {wire_cap*wire_scale}
Cd1 d1 vss {wire_cap*wire_scale}
Cf2 f2 vss {wire_cap*wire_scale}
Cf3 f3 vss {wire_cap*wire_scale}
Cf4 f4 vss {wire_cap*wire_scale}
Cf5 f5 vss {wire_cap*wire_scale}
Cg1 g1 vss {wire_cap*wire_scale}
Cg2 g2 vss {wire_cap*wire_scale}
Cg3 g3 vss {wire_cap*wire_scale}
Cg5 g5 vss {wire_cap*wire_scale}
Cg6 g6 vss {wire_cap*wire_scale}
Cg7 g7 vss {wire_cap*wire_scale}
Cq1b q1b vss {wire_cap*wire_scale}
Cq2 q2 vss {wire_cap*wire_scale}
Cq3b q3b vss {wire_cap*wire_scale}
Cq4 q4 vss {wire_cap*wire_scale}
Cq3 q3 vss {wire_cap*wire_scale}
.ends div
