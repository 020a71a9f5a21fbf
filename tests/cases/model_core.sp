* a small core in the extracted form, with one cell kept as a level below it
.subckt rf_core in1_p ln_p gate_p gm_p gm_n src_p srcq_p srcq_n lob_p lob_n if_p if_n vgate ibn_quad vdd vss
X1 ln_p in1_p xlnta_hdr1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
X2 srcq_p ibn_quad vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
X3 if_p lob_p srcq_p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X4 ibn_quad ibn_quad vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2
X6 if_p vdd vss sky130_fd_pr__res_high_po_5p73 l=6.9
X7 gm_p vgate gm_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X8 gm_p src_p sky130_fd_pr__cap_mim_m3_1 l=30 w=22.2
xinner srcq_n ibn_quad vss tail_cell
Cw0 gate_p gm_p 1e-15
.ends rf_core

.subckt tail_cell drain bias vss
X5 drain bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
.ends tail_cell
