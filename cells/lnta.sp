.subckt lnta rf_p rf_n out_p out_n ibp1 ibp2 vdd vss
xdevices in1_p in1_n s1_p s1_n out_p out_n ibp1 ibp2 vdd vss lnta_devices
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

.subckt lnta_devices in1_p in1_n s1_p s1_n out_p out_n ibp1 ibp2 vdd vss

* stage 1 header
xmd1 ibp1 ibp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ratio 130, not 120, makes up for the header's lower vds
xmh1 hdr1 ibp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=260 l=0.5 nf=130 ad=37.7 as=38.28 pd=297.7 ps=302.3

* stage 1, 1.2 mA a side
xmp1_p s1_p in1_p hdr1 hdr1 sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5
* gm/id near 17 for the noise
xmn1_p s1_p in1_p vss vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.15 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5
xmp1_n s1_n in1_n hdr1 hdr1 sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5
xmn1_n s1_n in1_n vss vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.15 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5

* stage 2 header
xmd2 ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh2 hdr2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.5 nf=42 ad=12.18 as=12.76 pd=96.18 ps=100.8

* stage 2, 0.4 mA a side
* stage 2 is DC-coupled, so its nmos keeps the current density of stage 1 (w/3 at i/3) to sit at the same vgs
xmp2_p out_p s1_p hdr2 hdr2 sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
xmn2_p out_p s1_p vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmp2_n out_n s1_n hdr2 hdr2 sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
xmn2_n out_n s1_n vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
.ends lnta_devices

.subckt lnta_passives rf_p rf_n in1_p in1_n s1_p s1_n out_p out_n vss

* input coupling, 3.2 pF
xcin_p rf_p in1_p sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcin_n rf_n in1_n sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* 600 ohm for less noise and gain, the balun shunt inductor finishes the match
xrf1_p s1_p in1_p vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrf1_n s1_n in1_n vss sky130_fd_pr__res_high_po w=5.73 l=9.29

* 1 kohm holds yin2 to about 2.7 mS at 2.41 GHz
xrf2_p out_p s1_p vss sky130_fd_pr__res_high_po w=2.85 l=7.51
xrf2_n out_n s1_n vss sky130_fd_pr__res_high_po w=2.85 l=7.51
.ends lnta_passives
