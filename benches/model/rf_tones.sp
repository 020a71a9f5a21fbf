model rf chain: two tones at the port, the quad hard-switched
* the corner's header, the probed receiver and the tone emf are filled in by the model bench
.include {header}
.include ../parts/balun.sp
.include ../parts/if_load.sp
.include {netlist}

.param code=15
vrf1 rf_emf rf_mid sin(0 {tone_emf} 2413.125meg)
vrf2 rf_mid 0 sin(0 {tone_emf} 2417.25meg)
rsrc rf_emf port 50
xbalun port rf_p rf_n 0 balun

vlo_p lo_emf_p 0 dc 1.55
vlo_n lo_emf_n 0 dc 0.75
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

.include dut.sp

.control
set wr_vecnames
set wr_singlescale
.include ../parts/static_lo.sp
save v(rf_emf) v(xdut.ln_p) v(xdut.ln_n) i(vam_q_p) i(vam_q_n)
* the 242.4 ns window opens at 30 ns
tran 20p 272.9n 25n 20p
wrdata rf_tones.txt v(rf_emf) v(xdut.ln_p) v(xdut.ln_n) i(vam_q_p) i(vam_q_n)
.endc
.end
