* gain_shunt: triode nmos across the transconductor outputs

.subckt gain_shunt a b gate sense vss
* 140 um so that 0.25 V over threshold still takes about 19 dB at tt and 20 dB at ss_cold
xmshunt a gate b vss sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7

* common-mode sense for the dac replica
xrsense_a a sense vss sky130_fd_pr__res_high_po_1p41 l=7.5
xrsense_b b sense vss sky130_fd_pr__res_high_po_1p41 l=7.5
.ends gain_shunt
