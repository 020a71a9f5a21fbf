* squall_rx: top level with estimated wire loads between blocks
.include rf_core.sp
.include lo_buffer.sp
.include dac.sp
.include bias.sp
.include header_loops.sp

.subckt squall_rx rf_p rf_n lo_p lo_n if_p if_n gain3 gain2 gain1 gain0 vdd vss
xcore rf_p rf_n in1_p in1_n s1_p s1_n ln_p ln_n gate_p gate_n gm_p gm_n src_p src_n src_p src_n
+ lob_p lob_n if_p if_n vgate sense hg_lnta1 hg_lnta2 hg_gm hi_gm hdr_lnta1 hdr_lnta2 hdr_gm ibn_quad vdd vss rf_core
xlo lo_p lo_n lo_cm lob_p lob_n ibn_lo vdd vss lo_buffer
xdac gain3 gain2 gain1 gain0 vgate sense ibp_dac vdd vss dac
xloops ibp_lnta1 ibp_lnta2 ibp_gm hg_lnta1 hg_lnta2 hg_gm hi_gm hdr_lnta1 hdr_lnta2 hdr_gm vdd vss header_loops
xbias ibp_lnta1 ibp_lnta2 ibp_gm ibp_dac ibn_quad ibn_lo lo_cm vdd vss bias

* estimated wire loads, pads to core and lo buffer to quad
cwire_rf_p rf_p vss 60f
cwire_rf_n rf_n vss 60f
cwire_lo_p lo_p vss 40f
cwire_lo_n lo_n vss 40f
cwire_lob_p lob_p vss 30f
cwire_lob_n lob_n vss 30f
cwire_if_p if_p vss 20f
cwire_if_n if_n vss 20f
.ends squall_rx
