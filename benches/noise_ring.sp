ring stage noise at points along the cycle
.include header.spice
.include cells.spice
.include bench.spice
* KLU gives wrong .noise results
.option sparse

.subckt ring_probe sense vctrl vtrack vdd params: inp=0 inn=0 outp=0 outn=0
Vinp in_p 0 {inp}
Vinn in_n 0 {inn}
Voutp out_p 0 {outp}
Voutn out_n 0 {outn}
Xstage in_p in_n out_p out_n vctrl vtrack vdd 0 vco_stage
* short-circuit noise current into outp, as a voltage
Hsense sense 0 Voutp 1
.ends ring_probe

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd} ac 1
Vctrl vctrl 0 {vctrl_v}
* The tracking capacitor shorts vtrack at every frequency of the analysis, so a source at its reset level stands in.
Vtrack vtrack 0 {vdd/2}

* ONE STAGE AT EACH OF SIXTEEN POINTS OF THE CYCLE
Xprobe0 sense0 vctrl vtrack vdd ring_probe inp={inp_0} inn={inn_0} outp={outp_0} outn={outn_0}
Xprobe1 sense1 vctrl vtrack vdd ring_probe inp={inp_1} inn={inn_1} outp={outp_1} outn={outn_1}
Xprobe2 sense2 vctrl vtrack vdd ring_probe inp={inp_2} inn={inn_2} outp={outp_2} outn={outn_2}
Xprobe3 sense3 vctrl vtrack vdd ring_probe inp={inp_3} inn={inn_3} outp={outp_3} outn={outn_3}
Xprobe4 sense4 vctrl vtrack vdd ring_probe inp={inp_4} inn={inn_4} outp={outp_4} outn={outn_4}
Xprobe5 sense5 vctrl vtrack vdd ring_probe inp={inp_5} inn={inn_5} outp={outp_5} outn={outn_5}
Xprobe6 sense6 vctrl vtrack vdd ring_probe inp={inp_6} inn={inn_6} outp={outp_6} outn={outn_6}
Xprobe7 sense7 vctrl vtrack vdd ring_probe inp={inp_7} inn={inn_7} outp={outp_7} outn={outn_7}
Xprobe8 sense8 vctrl vtrack vdd ring_probe inp={inp_8} inn={inn_8} outp={outp_8} outn={outn_8}
Xprobe9 sense9 vctrl vtrack vdd ring_probe inp={inp_9} inn={inn_9} outp={outp_9} outn={outn_9}
Xprobe10 sense10 vctrl vtrack vdd ring_probe inp={inp_10} inn={inn_10} outp={outp_10} outn={outn_10}
Xprobe11 sense11 vctrl vtrack vdd ring_probe inp={inp_11} inn={inn_11} outp={outp_11} outn={outn_11}
Xprobe12 sense12 vctrl vtrack vdd ring_probe inp={inp_12} inn={inn_12} outp={outp_12} outn={outn_12}
Xprobe13 sense13 vctrl vtrack vdd ring_probe inp={inp_13} inn={inn_13} outp={outp_13} outn={outn_13}
Xprobe14 sense14 vctrl vtrack vdd ring_probe inp={inp_14} inn={inn_14} outp={outp_14} outn={outn_14}
Xprobe15 sense15 vctrl vtrack vdd ring_probe inp={inp_15} inn={inn_15} outp={outp_15} outn={outn_15}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_first = i(v.xprobe0.voutp)
echo "i_first_a = $&i_first"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  noise v(sense$k) vdd dec 10 1k 1g
  setplot previous
  wrdata ring_noise_$k onoise_spectrum
end
echo END_OF_RUN
.endc
.end
