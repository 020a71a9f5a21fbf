* rf_core: the drawn core of squall_rx, the whole signal path from the balun to the if pins
.include lnta.sp
.include transconductor.sp
.include quad.sp
.include gain_shunt.sp

* the quad sources are two nets here (src on the cc2 side, srcq on the switches' side), joined in
* squall_rx, so that a bench can put ammeters between them
.subckt rf_core rf_p rf_n in1_p in1_n s1_p s1_n ln_p ln_n gate_p gate_n gm_p gm_n src_p src_n srcq_p srcq_n
+ lob_p lob_n if_p if_n vgate sense hg_lnta1 hg_lnta2 hg_gm hi_gm hdr1 hdr2 head ibn_quad vdd vss
xlnta in1_p in1_n s1_p s1_n ln_p ln_n hg_lnta1 hg_lnta2 hdr1 hdr2 vdd vss lnta_devices
xlnta_passives rf_p rf_n in1_p in1_n s1_p s1_n ln_p ln_n vss lnta_passives
xgm gate_p gate_n gm_p gm_n hg_gm hi_gm head vdd vss transconductor_devices
xgm_passives ln_p ln_n gate_p gate_n gm_p gm_n src_p src_n vss transconductor_passives
xshunt gm_p gm_n vgate sense vss gain_shunt
xquad srcq_p srcq_n lob_p lob_n if_p if_n ibn_quad vss quad_devices
xloads if_p if_n vdd vss quad_loads
.ends rf_core
