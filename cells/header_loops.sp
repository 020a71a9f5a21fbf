* header_loops: gate drive of the lnta and transconductor headers

.subckt header_loops ibp_lnta1 ibp_lnta2 ibp_gm hg_lnta1 hg_lnta2 hg_gm hi_gm hd_lnta1 hd_lnta2 hd_gm vdd vss
xlnta1 ibp_lnta1 hg_lnta1 rep_lnta1 vdd vss header_loop_lnta1
xlnta2 ibp_lnta2 hg_lnta2 rep_lnta1 vdd vss header_loop_lnta2
xgm ibp_gm hg_gm vdd vss header_loop_gm
.ends header_loops

* error amplifier, symmetrical ota with low-voltage cascode mirrors
* out rises when minus rises above plus, so plus takes the reference and minus the replica
* the cascodes hold each mirror's two drains together, because the output swings over most of
* the supply and a plain mirror's mismatch then reads as several millivolts of offset
.subckt header_amp plus minus out ibp vdd vss
xmtail tail ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmplus dplus plus tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmminus dminus minus tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode bias
xmncas_feed ncas ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncas ncas ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcas_feed pcas ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4 ad=0.928 as=0.928 pd=6.98 ps=6.98

* nmos mirrors
xmdplus nplus dplus vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdplus_cas dplus ncas nplus vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdminus nminus dminus vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdminus_cas dminus ncas nminus vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfold nfold dplus vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfold_cas fold ncas nfold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdown ndown dminus vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdown_cas out ncas ndown vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror
xmpfold pfold fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=4 ad=6.96 as=8.7 pd=49.16 ps=60.9
xmpfold_cas fold pcas pfold vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmup pup fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=4 ad=6.96 as=8.7 pd=49.16 ps=60.9
xmup_cas out pcas pup vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends header_amp

* lnta stage 1, replica near 1/374 at 10 uA
.subckt header_loop_lnta1 ibp hg rep vdd vss
xmin ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference
xmref ref ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.05 l=4 ad=1.465 as=1.465 pd=10.68 ps=10.68
xmnref ref ref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.19 l=0.15 ad=0.345 as=0.345 pd=2.96 ps=2.96

* replica of the header and the self-biased pair
* the replica pmos is wider than its share (1.22 um) so that the replica's header node sits at the
* stage's, which sets the ratio once the header is in triode
xmhr hr hg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.85 l=0.5 ad=1.407 as=1.407 pd=10.28 ps=10.28
xmpr rep rep hr hr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmnr rep rep vss vss sky130_fd_pr__nfet_01v8_lvt w=1.19 l=0.15 ad=0.345 as=0.345 pd=2.96 ps=2.96

* amplifier and gate
xamp ref rep drive ibp vdd vss header_amp
xrdrive drive hg vss sky130_fd_pr__res_high_po w=0.69 l=5
.ends header_loop_lnta1

* lnta stage 2, replica near 1/132 at 10 uA
* stage 2 is dc-coupled, so its replica pmos takes its gate from the stage 1 replica
.subckt header_loop_lnta2 ibp hg rep1 vdd vss
xmin ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference
xmref ref ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.05 l=4 ad=1.465 as=1.465 pd=10.68 ps=10.68
xmnref ref ref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.21 l=0.15 ad=0.351 as=0.351 pd=3 ps=3

* replica of the header and stage 2
xmhr hr hg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.85 l=0.5 ad=1.407 as=1.407 pd=10.28 ps=10.28
xmpr rep rep1 hr hr sky130_fd_pr__pfet_01v8_lvt w=2.85 l=0.35 ad=0.827 as=0.827 pd=6.28 ps=6.28
xmnr rep rep vss vss sky130_fd_pr__nfet_01v8_lvt w=1.21 l=0.15 ad=0.351 as=0.351 pd=3 ps=3

* amplifier and gate
xamp ref rep drive ibp vdd vss header_amp
xrdrive drive hg vss sky130_fd_pr__res_high_po w=0.69 l=5
.ends header_loop_lnta2

* transconductor, replica near 1/170 at 20 uA
.subckt header_loop_gm ibp hg vdd vss
xmin ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference, level-shifted like the stage but from the bias
* its shift must not come from the header gate, because a low gate would then lift the reference
* and the replica together and hold the transconductor latched with its output at vss
xmref refd ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmshiftref ref ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=4 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmnref refd ref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.97 l=0.15 ad=0.281 as=0.281 pd=2.52 ps=2.52
xrshiftref refd ref vss sky130_fd_pr__res_high_po w=0.69 l=205

* replica of the header and the inverter, with its own injector on the header gate, so that the
* replica nmos leaves saturation with the stage's and the loop then backs off
xmhr hr hg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.2 l=0.5 ad=2.958 as=2.958 pd=20.98 ps=20.98
xmpr repd rep hr hr sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr repd rep vss vss sky130_fd_pr__nfet_01v8_lvt w=0.97 l=0.15 ad=0.281 as=0.281 pd=2.52 ps=2.52
xminj rep hg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrshift repd rep vss sky130_fd_pr__res_high_po w=0.69 l=205

* amplifier and gate
xamp ref rep drive ibp vdd vss header_amp
xrdrive drive hg vss sky130_fd_pr__res_high_po w=0.69 l=5
.ends header_loop_gm
