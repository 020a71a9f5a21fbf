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

* sinks for the ibp pins
* the header loops pass these at 78, 27.5 and 71 to the stages, for about 4.1, 1.4 and 3.35 mA at tt
* stage 1 takes the widest, because its current pays for the noise at the hot corners
xmo_lnta1 ibp_lnta1 ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmo_lnta2 ibp_lnta2 ng vss vss sky130_fd_pr__nfet_01v8 w=19.4 l=1 nf=4 ad=2.813 as=4.22 pd=20.56 ps=30.84
xmo_gm ibp_gm ng vss vss sky130_fd_pr__nfet_01v8 w=17.8 l=1 nf=4 ad=2.581 as=3.872 pd=18.96 ps=28.44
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
