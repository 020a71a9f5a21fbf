.subckt lnta rf_p rf_n out_p out_n hg1 hg2 hdr1 hdr2 vdd vss
xdevices in1_p in1_n s1_p s1_n out_p out_n hg1 hg2 hdr1 hdr2 vdd vss lnta_devices
xpassives rf_p rf_n in1_p in1_n s1_p s1_n out_p out_n vss lnta_passives

* estimated wire loads, stage to stage within each half
* the drawn core is extracted instead, so only the block benches see these
cwire_in1_p in1_p vss 15f
cwire_in1_n in1_n vss 15f
cwire_s1_p s1_p vss 15f
cwire_s1_n s1_n vss 15f
cwire_out_p out_p vss 20f
cwire_out_n out_n vss 20f
.ends lnta

.subckt lnta_devices in1_p in1_n s1_p s1_n out_p out_n hg1 hg2 hdr1 hdr2 vdd vss

* stage 1 header
* 78 times the loop's 24/0.5 reference, 3.7 mA at tt, for the noise at ss_hot
* its loop holds the ratio with the header in triode, as at ss, -20 C with low resistors (0.1 V across it)
xmh1 hdr1 hg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1872 l=0.5 nf=312 ad=271.44 as=273.18 pd=1962.48 ps=1975.06

* stage 1, 1.87 mA a side
xmp1_p s1_p in1_p hdr1 hdr1 sky130_fd_pr__pfet_01v8_lvt w=228 l=0.35 nf=38 ad=33.06 as=34.8 pd=239.02 ps=251.6
* gm/id near 17 for the noise, and the nmos widened with the current to hold its vgs
xmn1_p s1_p in1_p vss vss sky130_fd_pr__nfet_01v8_lvt w=222 l=0.15 nf=37 ad=33.06 as=33.06 pd=239.02 ps=239.02
xmp1_n s1_n in1_n hdr1 hdr1 sky130_fd_pr__pfet_01v8_lvt w=228 l=0.35 nf=38 ad=33.06 as=34.8 pd=239.02 ps=251.6
xmn1_n s1_n in1_n vss vss sky130_fd_pr__nfet_01v8_lvt w=222 l=0.15 nf=37 ad=33.06 as=33.06 pd=239.02 ps=239.02

* stage 2 header
xmh2 hdr2 hg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=660 l=0.5 nf=110 ad=95.7 as=97.44 pd=691.9 ps=704.5

* stage 2, 27.5 times the loop's reference, 0.7 mA a side
* stage 2 is DC-coupled, so its nmos keeps the current density of stage 1 to sit at the same vgs
xmp2_p out_p s1_p hdr2 hdr2 sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5
xmn2_p out_p s1_p vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xmp2_n out_n s1_n hdr2 hdr2 sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5
xmn2_n out_n s1_n vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
.ends lnta_devices

.subckt lnta_passives rf_p rf_n in1_p in1_n s1_p s1_n out_p out_n vss

* input coupling, 3.2 pF
* the mim generator stops at 30 um a side, so each cap is two units, with the bottom plate on the
* balun side where the shunt inductor absorbs it
xcin_p1 in1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=26.65 l=30
xcin_p2 in1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=26.65 l=30
xcin_n1 in1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=26.65 l=30
xcin_n2 in1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=26.65 l=30

* 550 ohm, not 600, for stage 1 linearity at ss_cold, the balun shunt inductor finishes the match
xrf1_p s1_p in1_p vss sky130_fd_pr__res_high_po_5p73 l=8.41
xrf1_n s1_n in1_n vss sky130_fd_pr__res_high_po_5p73 l=8.41

* about 380 ohm and the higher current keep stage 2 linear, because the lnta's own intercept sets the
* receiver's at ss_cold
xrf2_p out_p s1_p vss sky130_fd_pr__res_high_po_2p85 l=2.3
xrf2_n out_n s1_n vss sky130_fd_pr__res_high_po_2p85 l=2.3
.ends lnta_passives
