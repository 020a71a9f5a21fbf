model transistors: the receiver at code {code}
* the corner's header, the probed receiver and the code are filled in by the model bench
.include {header}
.include ../parts/balun.sp
.include ../parts/if_load.sp
.include {netlist}

.param code={code}
.param lo_hz=2400meg

* rf: -40 dBm available from 50 ohm at 2.41 GHz, through the balun
vrf rf_emf 0 sin(0 6.325m 2410meg)
rrf rf_emf port 50
xbalun port rf_p rf_n 0 balun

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
save v(port) v(if_p) v(if_n) i(vsupply) v(xdut.ln_p) v(xdut.ln_n) v(xdut.gate_p) v(xdut.gate_n) i(vam_q_p) i(vam_q_n)
tran 10p 150n 0 10p
wrdata rx_code{code}.txt v(port) v(if_p) v(if_n) i(vsupply) v(xdut.ln_p) v(xdut.ln_n) v(xdut.gate_p) v(xdut.gate_n) i(vam_q_p) i(vam_q_n)
.endc
.end
