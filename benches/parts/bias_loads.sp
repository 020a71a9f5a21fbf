* the receiving references of the blocks that the bias feeds, sized as in their cells
.subckt bias_loads ibp_lnta1 ibp_lnta2 ibp_gm ibp_dac ibn_quad ibn_lo vdd vss
xref_lnta1 ibp_lnta1 ibp_lnta1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref_lnta2 ibp_lnta2 ibp_lnta2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref_gm ibp_gm ibp_gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref_dac ibp_dac ibp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=23.2 pd=164.6 ps=164.6
xref_quad ibn_quad ibn_quad vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xref_lo ibn_lo ibn_lo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_loads
