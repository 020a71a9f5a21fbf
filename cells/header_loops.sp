* header_loops: gate drive of the lnta and transconductor headers

.subckt header_loops ibp_lnta1 ibp_lnta2 ibp_gm hg_lnta1 hg_lnta2 hg_gm vdd vss

* diode references, as they stood inside the core before the loops
xmd1 hg_lnta1 hg_lnta1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd2 hg_lnta2 hg_lnta2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd_gm hg_gm hg_gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* route from the bias sinks, 20 uA across about 60 ohm
xr_lnta1 ibp_lnta1 hg_lnta1 vss sky130_fd_pr__res_high_po w=5.73 l=1
xr_lnta2 ibp_lnta2 hg_lnta2 vss sky130_fd_pr__res_high_po w=5.73 l=1
xr_gm ibp_gm hg_gm vss sky130_fd_pr__res_high_po w=5.73 l=1
.ends header_loops
