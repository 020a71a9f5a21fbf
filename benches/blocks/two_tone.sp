two_tone: whole receiver at code 15 with two tones, for a first third-order intercept
* a design probe outside sign-off; the gating iip3 figure comes from the model
* tone plan of design review case 12: every frequency a multiple of 4.125 MHz,
* so one 242.42 ns window holds whole periods of each tone and each product
.include ../../cells/squall_rx.sp
.include ../parts/balun.sp
.include ../parts/if_load.sp

vsupply vdd 0 {vdd}
xdut rf_p rf_n lo_p lo_n if_p if_n gain3 gain2 gain1 gain0 vdd 0 squall_rx

* rf: two tones of tone_dbm available each from 50 ohm, through the balun
* emf amplitude sqrt(8 * 50 ohm * P), 11.25 mV at -35 dBm; the post script reads it back from rf_emf
.param tone_dbm=-35
.param tone_emf={sqrt(8*50*1e-3*pwr(10,tone_dbm/10))}
vrf1 rf_emf rf_mid sin(0 {tone_emf} 2413.125meg)
vrf2 rf_mid 0 sin(0 {tone_emf} 2417.25meg)
rrf rf_emf port 50
xbalun port rf_p rf_n 0 balun

* lo: 0 dBm into 100 ohm differential at 2400.75 MHz, 50 ohm a side through dc blocks
vlo_p lo_emf_p 0 sin(0 0.4472 2400.75meg)
vlo_n lo_emf_n 0 sin(0 -0.4472 2400.75meg)
rlo_p lo_emf_p lo_ac_p 50
rlo_n lo_emf_n lo_ac_n 50
clo_p lo_ac_p lo_p 100p
clo_n lo_ac_n lo_n 100p

* gain code 15 through the driver's series resistance
vgain gain_drive 0 {vdd}
rgain3 gain_drive gain3 1k
rgain2 gain_drive gain2 1k
rgain1 gain_drive gain1 1k
rgain0 gain_drive gain0 1k

* if load
xif_load if_p if_n if_load

.control
save v(rf_emf) v(if_p) v(if_n)
* 100 ns to settle, then one 242.42 ns window; nothing before 95 ns is kept
tran 10p 343n 95n 10p
set wr_vecnames
set wr_singlescale
wrdata two_tone.txt v(rf_emf) v(if_p) v(if_n)
.endc
.end
