* transconductor: inverter pair with level-shifted self-bias, shared header

.subckt transconductor in_p in_n out_p out_n src_p src_n hg hi head vdd vss
xdevices gate_p gate_n out_p out_n hg hi head vdd vss transconductor_devices
xpassives in_p in_n gate_p gate_n out_p out_n src_p src_n vss transconductor_passives

* estimated wire loads, gm outputs to the shunt and the quad
* the drawn core is extracted instead, so only the block benches see these
cwire_out_p out_p vss 20f
cwire_out_n out_n vss 20f
cwire_src_p src_p vss 20f
cwire_src_n src_n vss 20f
.ends transconductor

.subckt transconductor_devices gate_p gate_n out_p out_n hg hi head vdd vss

* header
* 170 times a 10/0.5 reference, 3.35 mA at tt, so the quad's noise is referred through more signal current
* wide with l=0.5 for headroom; at ss, -20 C and low resistors it still falls near the edge of
* saturation and passes about two thirds of its ratio (pending as header_ratio)
xmhead head hg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1704 l=0.5 nf=284 ad=247.1 as=248.8 pd=1786 ps=1799

* inverters
* lvt nmos so the input, and with it the output, stays low at ss and cold
* nmos widened with the header current, pmos held because its gate sets the cc1 divider
xmn_p out_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=66.5 l=0.15 nf=14 ad=9.643 as=11.02 pd=70.56 ps=80.64
xmn_n out_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=66.5 l=0.15 nf=14 ad=9.643 as=11.02 pd=70.56 ps=80.64
* wells tied to the header node, because body effect would take the little headroom left at ss_cold
xmp_p out_p gate_p head head sky130_fd_pr__pfet_01v8_lvt w=264 l=0.35 nf=44 ad=38.28 as=40.02 pd=276.8 ps=289.3
xmp_n out_n gate_n head head sky130_fd_pr__pfet_01v8_lvt w=264 l=0.35 nf=44 ad=38.28 as=40.02 pd=276.8 ps=289.3

* level-shift injectors
* about 10 uA through the 25 kohm feedback resistor holds each gate near 0.32 V above its output
xminj_p gate_p hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminj_n gate_n hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends transconductor_devices

.subckt transconductor_passives in_p in_n gate_p gate_n out_p out_n src_p src_n vss

* input coupling
* about 380 fF into the gm input capacitance and a 170 fF mim across the gates divides the lnta output
* by about 3.2, which keeps the gm input swing low while the gm noise, seen through the divider, stays
* small against the lnta's
* the mim across the gates makes the ratio follow the mim corner less, and as the lnta's load it lowers
* the lnta gain when the mim is high, so the gain tracks the passives against the transistors
xcc1_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcc1_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcdiv gate_p gate_n sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* self-bias feedback
xrfb_p out_p gate_p vss sky130_fd_pr__res_high_po w=0.69 l=52
xrfb_n out_n gate_n vss sky130_fd_pr__res_high_po w=0.69 l=52

* output coupling to the quad sources
xcc2_p out_p src_p sky130_fd_pr__cap_mim_m3_1 w=40 l=50
xcc2_n out_n src_n sky130_fd_pr__cap_mim_m3_1 w=40 l=50
.ends transconductor_passives
