* rf_passives: the schematic part of the core beside the drawn rf_core
* the block files come in through rf_core.sp, which every deck includes first
.include gain_shunt.sp

.subckt rf_passives rf_p rf_n in1_p in1_n s1_p s1_n ln_p ln_n gate_p gate_n gm_p gm_n src_p src_n if_p if_n
+ vgate sense vdd vss
xlnta rf_p rf_n in1_p in1_n s1_p s1_n ln_p ln_n vss lnta_passives
xgm ln_p ln_n gate_p gate_n gm_p gm_n src_p src_n vss transconductor_passives
xshunt gm_p gm_n vgate sense vss gain_shunt
xquad if_p if_n vdd vss quad_loads
.ends rf_passives
