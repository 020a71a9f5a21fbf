squall_rx conversion gain and supply power at a gain code, 15 unless set with --at code=N
.include cells/squall_rx.sp
.include benches/parts/balun.sp
.include benches/parts/if_load.sp

.param code=15

vsupply vdd 0 {vdd}
xdut rf_p rf_n lo_p lo_n if_p if_n gain3 gain2 gain1 gain0 vdd 0 squall_rx

* rf: -40 dBm available from 50 ohm at 2.41 GHz, through the balun
vrf rf_emf 0 sin(0 6.325m 2.41g)
rrf rf_emf port 50
xbalun port rf_p rf_n 0 balun

* lo: 0 dBm into 100 ohm differential at 2.40 GHz, 50 ohm a side through dc blocks
vlo_p lo_emf_p 0 sin(0 0.4472 2.4g)
vlo_n lo_emf_n 0 sin(0 -0.4472 2.4g)
rlo_p lo_emf_p lo_ac_p 50
rlo_n lo_emf_n lo_ac_n 50
clo_p lo_ac_p lo_p 100p
clo_n lo_ac_n lo_n 100p

* gain bits of the code through the driver's series resistance
vgain3 gain_drive3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vgain2 gain_drive2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vgain1 gain_drive1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vgain0 gain_drive0 0 {vdd*(code - 2*floor(code/2))}
rgain3 gain_drive3 gain3 1k
rgain2 gain_drive2 gain2 1k
rgain1 gain_drive1 gain1 1k
rgain0 gain_drive0 gain0 1k

* if load
xif_load if_p if_n if_load

.control
save v(port) v(if_p) v(if_n) i(vsupply)
tran 10p 150n 0 10p
set wr_vecnames
set wr_singlescale
wrdata rx_tran.txt v(port) v(if_p) v(if_n) i(vsupply)
.endc
.end
