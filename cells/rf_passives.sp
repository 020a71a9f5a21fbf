* rf_passives: the schematic part of the core beside the drawn rf_core
* the block files come in through rf_core.sp, which every deck includes first
.include gain_shunt.sp

.subckt rf_passives rf_p rf_n in1_p in1_n s1_p s1_n ln_p ln_n gate_p gate_n gm_p gm_n src_p src_n if_p if_n
+ vgate sense vdd vss
xlnta rf_p rf_n in1_p in1_n s1_p s1_n ln_p ln_n vss lnta_passives
xgm ln_p ln_n gate_p gate_n gm_p gm_n src_p src_n vss transconductor_passives
xshunt gm_p gm_n vgate sense vss gain_shunt
xquad if_p if_n vdd vss quad_loads

* estimated wire loads, the undrawn routes between the drawn core and these parts
cwire_in1_p in1_p vss 15f
cwire_in1_n in1_n vss 15f
cwire_s1_p s1_p vss 15f
cwire_s1_n s1_n vss 15f
cwire_ln_p ln_p vss 20f
cwire_ln_n ln_n vss 20f
cwire_gate_p gate_p vss 10f
cwire_gate_n gate_n vss 10f
cwire_gm_p gm_p vss 20f
cwire_gm_n gm_n vss 20f
cwire_src_p src_p vss 20f
cwire_src_n src_n vss 20f
.ends rf_passives
