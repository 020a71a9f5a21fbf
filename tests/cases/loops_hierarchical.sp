* two feedback stages a side, as drawn in blocks
.subckt amp in_p in_n out_p out_n vdd vss
xs_p in_p mid_p vdd vss stage_p
xs_n in_n mid_n vdd vss stage_n
xrf2_p out_p mid_p vss sky130_fd_pr__res_high_po w=1.41 l=7
xrf2_n out_n mid_n vss sky130_fd_pr__res_high_po w=1.41 l=7
.ends amp
.subckt stage_p in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrf out in vss sky130_fd_pr__res_high_po w=1.41 l=5
.ends stage_p
.subckt stage_n in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrf out in vss sky130_fd_pr__res_high_po w=1.41 l=5
.ends stage_n
.subckt core rf_p rf_n ln_p ln_n vdd vss
xamp rf_p rf_n ln_p ln_n vdd vss amp
.ends core
