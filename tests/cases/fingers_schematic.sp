* the schematic whose name and port order the merged netlist takes
.subckt pair in_p in_n out_p out_n bias bias2 vdd vss
xmn_p out_p in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=3
xmn_n out_n in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2
.ends pair
