squall_rx differential if offset with the lo running and no rf
.include cells/squall_rx.sp
.include benches/parts/balun.sp
.include benches/parts/if_load.sp

vsupply vdd 0 {vdd}
xdut rf_p rf_n lo_p lo_n if_p if_n gain3 gain2 gain1 gain0 vdd 0 squall_rx

rrf port 0 50
xbalun port rf_p rf_n 0 balun

vlo_p lo_emf_p 0 sin(0 0.4472 2.4g)
vlo_n lo_emf_n 0 sin(0 -0.4472 2.4g)
rlo_p lo_emf_p lo_ac_p 50
rlo_n lo_emf_n lo_ac_n 50
clo_p lo_ac_p lo_p 100p
clo_n lo_ac_n lo_n 100p

vgain gain_drive 0 {vdd}
rgain3 gain_drive gain3 1k
rgain2 gain_drive gain2 1k
rgain1 gain_drive gain1 1k
rgain0 gain_drive gain0 1k

xif_load if_p if_n if_load

.control
save v(if_p) v(if_n)
tran 20p 150n 0 20p
let difference = v(if_p) - v(if_n)
meas tran offset avg difference from=50n to=150n
let if_offset_mv = offset * 1000
echo "if_offset_mv = $&if_offset_mv"
.endc
.end
