model quad: two test currents into the quad sources, the lo running
* the corner's header, the probed receiver and the test current of a tone are filled in by the model bench
.include {header}
.include ../parts/balun.sp
.include ../parts/if_load.sp
.include {netlist}

.param code=15
.param lo_hz=2400.75meg
vsrc emf 0 dc 0
rsrc emf port 50
xbalun port rf_p rf_n 0 balun
itone1 src_n src_p sin(0 {tone_ampere} 2413.125meg)
itone2 src_n src_p sin(0 {tone_ampere} 2417.25meg)

* lo: 0 dBm into 100 ohm differential, 50 ohm a side through dc blocks
vlo_p lo_emf_p 0 sin(0 0.4472 {lo_hz})
vlo_n lo_emf_n 0 sin(0 -0.4472 {lo_hz})
rlo_p lo_emf_p lo_ac_p 50
rlo_n lo_emf_n lo_ac_n 50
clo_p lo_ac_p lo_p 100p
clo_n lo_ac_n lo_n 100p

.include dut.sp

.control
set wr_vecnames
set wr_singlescale
save v(if_p) v(if_n) v(src_p) v(src_n) i(vam_q_p) i(vam_q_n) v(xdut.lob_p) v(xdut.lob_n)
* the quad's if settles in 100 ns, then one 242.4 ns window
tran 20p 342.9n 95n 20p
wrdata quad_tones.txt v(if_p) v(if_n) v(src_p) v(src_n) i(vam_q_p) i(vam_q_n) v(xdut.lob_p) v(xdut.lob_n)
.endc
.end
