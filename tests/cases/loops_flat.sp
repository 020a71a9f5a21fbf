* the same core after extraction: flat, devices renumbered, net names kept
.subckt core rf_p rf_n ln_p ln_n vdd vss
X0 xamp_mid_p rf_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 xamp_mid_n rf_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 rf_p xamp_mid_p vss sky130_fd_pr__res_high_po w=1.41 l=5
X3 xamp_mid_n rf_n vss sky130_fd_pr__res_high_po w=1.41 l=5
X4 ln_p xamp_mid_p vss sky130_fd_pr__res_high_po w=1.41 l=7
X5 xamp_mid_n ln_n vss sky130_fd_pr__res_high_po w=1.41 l=7
C0 ln_p vss 1.2f
.ends core
