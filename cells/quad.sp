* quad: double-balanced switching quad with its own tails and loads

.subckt quad src_p src_n lo_p lo_n if_p if_n ibn vdd vss
xdevices src_p src_n lo_p lo_n if_p if_n ibn vss quad_devices
xloads if_p if_n vdd vss quad_loads

* estimated wire loads, lo routing across the row
* the drawn core is extracted instead, so only the block benches see these
cwire_lo_p lo_p vss 25f
cwire_lo_n lo_n vss 25f
.ends quad

.subckt quad_devices src_p src_n lo_p lo_n if_p if_n ibn vss

* switches, and one dummy drawn as a finger at each end of the row
* the dummy is tied to vss, because extraction books a net's whole diffusion again on a device whose
* drain and source are both that net, which doubled the junction on each quad source
xmdum vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 20 um keeps the on-switch gm near 8 mS, which the gain shunt range depends on, and 2I/gm near 0.19 V,
* a third of the lo amplitude
xmsw_1 if_p lo_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmsw_2 if_n lo_n src_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmsw_3 if_n lo_p src_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmsw_4 if_p lo_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* tails, 56 times the reference each, 1.2 mA at tt
* l=2 and high overdrive for a low gm, because tail noise near the lo converts like the rf signal
* 140 um keeps them in saturation at ss_hot when the larger lo swing pulls the sources down at each crossing
xmref ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmtail_p src_p ibn vss vss sky130_fd_pr__nfet_01v8 w=140 l=2 nf=35 ad=20.88 as=20.88 pd=154.4 ps=154.4
xmtail_n src_n ibn vss vss sky130_fd_pr__nfet_01v8 w=140 l=2 nf=35 ad=20.88 as=20.88 pd=154.4 ps=154.4
.ends quad_devices

.subckt quad_loads if_p if_n vdd vss

* two legs of about 540 ohm a side (270 ohm at tt), which set the gain level once the lnta's
* intercept was bought with a shorter stage 2 feedback resistor (Design notes, Centring)
* the gain is taken here rather than ahead of the quad, so the rf current stays small against the tails
xrl_p1 if_p vdd vss sky130_fd_pr__res_high_po_5p73 l=8.1
xrl_p2 if_p vdd vss sky130_fd_pr__res_high_po_5p73 l=8.1
xrl_n1 if_n vdd vss sky130_fd_pr__res_high_po_5p73 l=8.1
xrl_n2 if_n vdd vss sky130_fd_pr__res_high_po_5p73 l=8.1
.ends quad_loads
