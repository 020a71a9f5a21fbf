* transconductor: inverter pair with level-shifted self-bias, shared header

.subckt transconductor in_p in_n out_p out_n src_p src_n ibp vdd vss
xdevices gate_p gate_n out_p out_n ibp vdd vss transconductor_devices
xpassives in_p in_n gate_p gate_n out_p out_n src_p src_n vss transconductor_passives

* estimated wire loads, gm outputs to the shunt and the quad
* the drawn core is extracted instead, so only the block benches see these
cwire_out_p out_p vss 20f
cwire_out_n out_n vss 20f
cwire_src_p src_p vss 20f
cwire_src_n src_n vss 20f
.ends transconductor

.subckt transconductor_devices gate_p gate_n out_p out_n ibp vdd vss

* reference and header
xmref ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 92 times the reference for 1.6 mA, because the header has far less source-drain voltage than the diode
xmhead head ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=184 l=0.35 nf=46 ad=26.68 as=27.84 pd=197.3 ps=205.9

* inverters
* lvt nmos so the input, and with it the output, stays low at ss and cold
xmn_p out_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn_n out_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* wells tied to the header node, because body effect would take the little headroom left at ss_cold
xmp_p out_p gate_p head head sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xmp_n out_n gate_n head head sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* level-shift injectors
* about 10 uA through the 25 kohm feedback resistor holds each gate near 0.28 V above its output
xminj_p gate_p ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminj_n gate_n ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends transconductor_devices

.subckt transconductor_passives in_p in_n gate_p gate_n out_p out_n src_p src_n vss

* input coupling
xcc1_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=30 l=25
xcc1_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=30 l=25

* self-bias feedback
xrfb_p out_p gate_p vss sky130_fd_pr__res_high_po w=0.69 l=52
xrfb_n out_n gate_n vss sky130_fd_pr__res_high_po w=0.69 l=52

* output coupling to the quad sources
xcc2_p out_p src_p sky130_fd_pr__cap_mim_m3_1 w=40 l=50
xcc2_n out_n src_n sky130_fd_pr__cap_mim_m3_1 w=40 l=50
.ends transconductor_passives
