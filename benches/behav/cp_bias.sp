.subckt cp_bias vbn vbp vdd vss
Rbn vbn vss 1meg
Rbp vbp vdd 1meg
.ends
