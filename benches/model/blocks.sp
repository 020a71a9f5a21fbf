model blocks: ac and noise with the quad hard-switched
* the corner's header and the probed receiver are filled in by the model bench
.include {header}
.include ../parts/balun.sp
.include ../parts/if_load.sp
.include {netlist}

* klu breaks .noise, so the solver is pinned
.options sparse
.param code=15

* port, and the test currents at the quad's sources
vsrc emf 0 dc 0 ac 1
rsrc emf port 50
xbalun port rf_p rf_n 0 balun
itest srcq_n srcq_p dc 0 ac 0
isource src_n src_p dc 0 ac 0

* lo held still, moved to the static states by static_lo.sp
vlo_p lo_emf_p 0 dc 1.55
vlo_n lo_emf_n 0 dc 0.75
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

.include dut.sp

.control
set wr_vecnames
set wr_singlescale
let vdd_level = 0
let quad_re = 0
let quad_im = 0
let sweep_index = 0
let sweep_p = 0
let sweep_n = 0
let code = 0
.include ../parts/static_lo.sp
op
let const.vdd_level = v(vdd)
let drive = 1e3 * (v(xdut.lob_p) - v(xdut.lob_n))
echo "model quad_gate_drive_mv $&drive"

* stage gains at every code, then the division that a test current at the quad sees
* each analysis opens a plot of its own, so the loop's counters live in const
while code < 16
  alter vgain0 dc = vdd_level * (floor(code / 1) - 2 * floor(code / 2))
  alter vgain1 dc = vdd_level * (floor(code / 2) - 2 * floor(code / 4))
  alter vgain2 dc = vdd_level * (floor(code / 4) - 2 * floor(code / 8))
  alter vgain3 dc = vdd_level * (floor(code / 8) - 2 * floor(code / 16))
  ac lin 1 2410meg 2410meg
  let a_rf = mag((v(xdut.ln_p) - v(xdut.ln_n)) / v(port))
  let divider = mag((v(xdut.gate_p) - v(xdut.gate_n)) / (v(xdut.ln_p) - v(xdut.ln_n)))
  let transconductance = mag(v(iq) / (v(xdut.gate_p) - v(xdut.gate_n)))
  let port_to_emf = mag(v(port) / v(emf))
  echo "model code $&code a_rf $&a_rf divider $&divider transconductance $&transconductance port_to_emf $&port_to_emf"
  let const.quad_re = real((v(src_p) - v(src_n)) / v(iq))
  let const.quad_im = imag((v(src_p) - v(src_n)) / v(iq))
  alter @vsrc[acmag] = 0
  alter @isource[acmag] = 1
  ac lin 1 2410meg 2410meg
  let division_re = real(v(iq))
  let division_im = imag(v(iq))
  echo "model division $&code $&division_re $&division_im $&quad_re $&quad_im"
  alter @isource[acmag] = 0
  alter @vsrc[acmag] = 1

  * supply coupling at the two codes of the psrr row
  if code = 0 | code = 15
    alter @vsrc[acmag] = 0
    alter @vsupply[acmag] = 1
    ac lin 1 1meg 1meg
    let coupling = db(mag((v(xdut.ln_p) + v(xdut.ln_n)) / 2))
    echo "model supply $&code 1meg ln $&coupling"
    let coupling = db(mag((v(xdut.gm_p) + v(xdut.gm_n)) / 2))
    echo "model supply $&code 1meg gm $&coupling"
    let coupling = db(mag((v(if_p) + v(if_n)) / 2))
    echo "model supply $&code 1meg if $&coupling"
    ac lin 1 10meg 10meg
    let coupling = db(mag((v(xdut.ln_p) + v(xdut.ln_n)) / 2))
    echo "model supply $&code 10meg ln $&coupling"
    let coupling = db(mag((v(xdut.gm_p) + v(xdut.gm_n)) / 2))
    echo "model supply $&code 10meg gm $&coupling"
    let coupling = db(mag((v(if_p) + v(if_n)) / 2))
    echo "model supply $&code 10meg if $&coupling"
    alter @vsupply[acmag] = 0
    alter @vsrc[acmag] = 1
  end
  let const.code = code + 1
end

* static transimpedance and noise at code 15, which the loop leaves set
alter @vsrc[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 10meg 10meg
let static_ohm = mag(v(if_p) - v(if_n))
echo "model static_ohm $&static_ohm"
alter @itest[acmag] = 0
alter @vsrc[acmag] = 1
noise v(iq) vsrc lin 1 2390meg 2390meg 1
wrdata noise_rf_low.txt all
noise v(iq) vsrc lin 1 2410meg 2410meg 1
wrdata noise_rf_high.txt all
noise v(if_p, if_n) itest lin 1 10meg 10meg 1
wrdata noise_if_hard.txt all

* lo buffer's static transfer, the lo emf offset {sweep_v} V a side in {sweep_steps} steps
while sweep_index <= {sweep_steps}
  let const.sweep_p = lo_mid + {sweep_v} * (2 * sweep_index / {sweep_steps} - 1)
  let const.sweep_n = 2 * lo_mid - sweep_p
  alter vlo_p dc = $&sweep_p
  alter vlo_n dc = $&sweep_n
  op
  let gate_p = v(xdut.lob_p)
  let gate_n = v(xdut.lob_n)
  echo "model transfer $&sweep_p $&sweep_n $&gate_p $&gate_n"
  let const.sweep_index = sweep_index + 1
end
.endc
.end
