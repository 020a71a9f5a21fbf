* bias: constant-gm current reference with start-up and block mirrors

.subckt bias ibp_lnta1 ibp_lnta2 ibp_gm ibp_dac ibn_quad ibn_lo lo_cm vdd vss

* constant-gm core
* mn2 is four times mn1, so gm of mn1 is 1/rb in strong inversion
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmn2 pg ng nrb vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrb nrb vss vss sky130_fd_pr__res_high_po w=1.41 l=15
* lvt and l=2 to keep headroom at 1.62 V and cut the vds error between the pair
xmp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmp2 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* start-up
* su is pulled up weakly and held low by a copy of the core current once it runs,
* so the injector from pg to ng conducts only while ng is near vss
xmsu_pu su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu_sense su ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmsu_inj pg su ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* temperature tilt for stage 1 and the transconductor
* two core units feed a diode with a poly resistor beside it. the resistor takes vgs over r, nearly
* flat in temperature, so the diode keeps a small share of the feed at -20 C and a large one at 85 C,
* where the stages' noise set the noise figure
xmt_feed1 nt pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt_feed2 nt pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt_diode nt nt vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrt nt vss vss sky130_fd_pr__res_high_po w=0.69 l=36

* sinks for the ibp pins
* the header loops pass these at 78, 27.5 and 71 to the stages, for about 4.3, 1.4 and 3.45 mA at tt
* stage 1 and the transconductor take about two thirds from the core and one third from the tilt at
* tt, which keeps their current at ss_cold above 0.7 of the core-fed value
* stage 2 stays on the core, because its current holds the lnta's intercept at ss_cold
xmo_lnta1 ibp_lnta1 ng vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=1 nf=4 ad=1.943 as=2.914 pd=14.56 ps=21.84
xmt_lnta1 ibp_lnta1 nt vss vss sky130_fd_pr__nfet_01v8 w=29 l=1 nf=4 ad=4.205 as=6.308 pd=30.16 ps=45.24
xmo_lnta2 ibp_lnta2 ng vss vss sky130_fd_pr__nfet_01v8 w=19.4 l=1 nf=4 ad=2.813 as=4.22 pd=20.56 ps=30.84
xmo_gm ibp_gm ng vss vss sky130_fd_pr__nfet_01v8 w=11.92 l=1 nf=4 ad=1.728 as=2.593 pd=13.08 ps=19.62
xmt_gm ibp_gm nt vss vss sky130_fd_pr__nfet_01v8 w=25.82 l=1 nf=4 ad=3.744 as=5.616 pd=26.98 ps=40.47
xmo_dac ibp_dac ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* sources for the ibn pins
xmo_quad ibn_quad pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmo_lo ibn_lo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* lo input common mode
* four units of current and half the resistor keep its output near 5 kohm
xmcm1 lo_cm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmcm2 lo_cm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmcm3 lo_cm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmcm4 lo_cm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrcm lo_cm cmd vss sky130_fd_pr__res_high_po w=2.85 l=35
xmcm_diode cmd cmd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xccm1 lo_cm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm2 lo_cm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias
