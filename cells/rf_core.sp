* rf_core: the drawn core of squall_rx, every transistor of the lnta, transconductor and quad
.include lnta.sp
.include transconductor.sp
.include quad.sp

.subckt rf_core in1_p in1_n s1_p s1_n ln_p ln_n gate_p gate_n gm_p gm_n src_p src_n lob_p lob_n if_p if_n
+ hg_lnta1 hg_lnta2 hg_gm hi_gm hdr1 hdr2 head ibn_quad vdd vss
xlnta in1_p in1_n s1_p s1_n ln_p ln_n hg_lnta1 hg_lnta2 hdr1 hdr2 vdd vss lnta_devices
xgm gate_p gate_n gm_p gm_n hg_gm hi_gm head vdd vss transconductor_devices
xquad src_p src_n lob_p lob_n if_p if_n ibn_quad vss quad_devices
.ends rf_core
