* lo_buffer: terminated cml buffer driving the quad gates

.subckt lo_buffer in_p in_n lo_cm out_p out_n ibn vdd vss

* centre-tapped termination, four 200 ohm legs a side
* the head resistance of a single widest res_high_po is already near 60 ohm, so 50 ohm needs parallel legs
xrt_p1 in_p lo_cm vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrt_p2 in_p lo_cm vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrt_p3 in_p lo_cm vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrt_p4 in_p lo_cm vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrt_n1 in_n lo_cm vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrt_n2 in_n lo_cm vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrt_n3 in_n lo_cm vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrt_n4 in_n lo_cm vss sky130_fd_pr__res_high_po w=5.73 l=2.24

* pair and loads
* 400 ohm loads give 0.7 V of static swing, which the quad gate load cuts to about 0.62 V at 2.4 GHz
xmin_p out_n in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xmin_n out_p in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xrl_p vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrl_n vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=2.25

* tail, 88 times the reference
* the larger swing shortens the time that the quad spends with both switches of a pair on
xmref ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail tail ibn vss vss sky130_fd_pr__nfet_01v8 w=176 l=0.5 nf=88 ad=25.52 as=26.1 pd=201.5 ps=206.1
.ends lo_buffer
