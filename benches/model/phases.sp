model phases: the quad frozen along its gate waveform, noise at the if
* the corner's header, the probed receiver and the lo emf of each phase are filled in by the model bench
.include {header}
.include ../parts/balun.sp
.include ../parts/if_load.sp
.include {netlist}

* klu breaks .noise, so the solver is pinned
.options sparse
.param code=15

vsrc emf 0 dc 0 ac 0
rsrc emf port 50
xbalun port rf_p rf_n 0 balun
itest srcq_n srcq_p dc 0 ac 1

vlo_p lo_emf_p 0 dc 1.55
vlo_n lo_emf_n 0 dc 0.75
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

.include dut.sp

.control
set wr_vecnames
set wr_singlescale
compose emf_p values {emf_p}
compose emf_n values {emf_n}
let phase = 0
while phase < length(emf_p)
  alter vlo_p dc = emf_p[phase]
  alter vlo_n dc = emf_n[phase]
  op
  let gate_p = v(xdut.lob_p)
  let gate_n = v(xdut.lob_n)
  echo "model phase $&phase gates $&gate_p $&gate_n"
  ac lin 1 10meg 10meg
  let ohm_re = real(v(if_p) - v(if_n))
  let ohm_im = imag(v(if_p) - v(if_n))
  echo "model phase $&phase ohm $&ohm_re $&ohm_im"
  noise v(if_p, if_n) itest lin 1 10meg 10meg 1
  set noise_file = "noise_phase{$&phase}.txt"
  wrdata $noise_file all
  let const.phase = phase + 1
end
.endc
.end
