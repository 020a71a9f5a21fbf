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
* 71 times the loop's 24/0.5 reference, 3.35 mA at tt, so the quad's noise is referred through more signal current
* its loop holds the ratio with the header in triode, as at ss, -20 C with low resistors (0.06 V across it)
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
* their gate comes from its own diode in the header loops, because on the header gate they ran to
* 40 uA where the loop pulls that gate low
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
* bottom plates on the lnta side, which drives them
xcc1_p gate_p in_p sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcc1_n gate_n in_n sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcdiv gate_p gate_n sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* self-bias feedback
xrfb_p gate_p out_p vss sky130_fd_pr__res_high_po_0p69 l=52
xrfb_n gate_n out_n vss sky130_fd_pr__res_high_po_0p69 l=52

* output coupling to the quad sources, three units a side with the bottom plates on the sources
xcc2_p1 out_p src_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=30
xcc2_p2 out_p src_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=30
xcc2_p3 out_p src_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=30
xcc2_n1 out_n src_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=30
xcc2_n2 out_n src_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=30
xcc2_n3 out_n src_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=30
.ends transconductor_passives
