* header_loops: gate drive of the lnta and transconductor headers

.subckt header_loops ibp_lnta1 ibp_lnta2 ibp_gm hg_lnta1 hg_lnta2 hg_gm hi_gm
+ hd_lnta1 hd_lnta2 hd_gm vdd vss

* amplifier bias, about 10 uA at tt
* a resistor and not a mirror of the bias pins, because every pin's current must reach its reference
xrbias vdd nbias vss sky130_fd_pr__res_high_po w=0.69 l=280
xmnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* injector gate, about 17 uA in a 10/0.5 diode for 10 uA in each injector
xmhi_sink hi_gm nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmhi hi_gm hi_gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

xlnta1 ibp_lnta1 hg_lnta1 hd_lnta1 nbias vdd vss header_loop_lnta1
xlnta2 ibp_lnta2 hg_lnta2 hd_lnta2 nbias vdd vss header_loop_lnta2
xgm ibp_gm hg_gm hd_gm nbias vdd vss header_loop_gm
.ends header_loops

* error amplifier, folded cascode with an nmos input pair
* both inputs sit 0.06 to 0.86 V below vdd, so the pair is nmos and folds into pmos sources
* out rises when plus rises above minus
.subckt header_amp plus minus out nbias vdd vss
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmplus fplus plus tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmminus fminus minus tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* pmos sources and cascode bias
* the sources are long, because their mismatch reads as offset and with the header in triode
* every millivolt moves the ratio by 1 to 1.6 %
xmpb_sink pb nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtop_plus fplus pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtop_minus fminus pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc_sink pc nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78

* nmos cascode bias
xmnc_feed nc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnc nc nc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding cascodes
xmcas_plus dplus pc fplus vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcas_minus out pc fminus vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos mirror
* cascoded, because the output swings from 0.8 to 1.4 V and a plain mirror gave 3.7 mV of offset at tt
xmdn_plus nplus dplus vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdncas_plus dplus nc nplus vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn_minus nminus dplus vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdncas_minus out nc nminus vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends header_amp

* lnta stage 1, 78 times its reference
* the reference has the header's fingers, gate and source, and the amplifier holds its drain at the
* header's drain, so the ratio holds with the header in triode
.subckt header_loop_lnta1 ibp hg hd nbias vdd vss
xmref ibp hg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xamp ibp hd drive nbias vdd vss header_amp
xrdrive drive hg vss sky130_fd_pr__res_high_po w=0.69 l=5

* miller capacitor across the reference
* it sets the crossover near 2 MHz at tt through the amplifier's gm alone, because the reference's
* own gain falls by more than 30 dB once the header is in triode
xcc hg ibp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends header_loop_lnta1

* lnta stage 2, 27.5 times its reference
.subckt header_loop_lnta2 ibp hg hd nbias vdd vss
xmref ibp hg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xamp ibp hd drive nbias vdd vss header_amp
xrdrive drive hg vss sky130_fd_pr__res_high_po w=0.69 l=5
xcc hg ibp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends header_loop_lnta2

* transconductor, 71 times its reference
.subckt header_loop_gm ibp hg hd nbias vdd vss
xmref ibp hg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xamp ibp hd drive nbias vdd vss header_amp
xrdrive drive hg vss sky130_fd_pr__res_high_po w=0.69 l=5
xcc hg ibp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends header_loop_gm
