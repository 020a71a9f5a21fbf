squall_rx gain steps with a hard-switched quad, ac at 2.41 GHz
.include cells/squall_rx.sp
.include benches/parts/balun.sp
.include benches/parts/if_load.sp

vsupply vdd 0 {vdd}
xdut rf_p rf_n lo_p lo_n if_p if_n gain3 gain2 gain1 gain0 vdd 0 squall_rx

vrf rf_emf 0 dc 0 ac 1
rrf rf_emf port 50
xbalun port rf_p rf_n 0 balun

* static lo, moved to the common mode +-0.4 V once the operating point is known
vlo_p lo_emf_p 0 dc 1.55
vlo_n lo_emf_n 0 dc 0.75
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

vgain3 gain_drive3 0 0
vgain2 gain_drive2 0 0
vgain1 gain_drive1 0 0
vgain0 gain_drive0 0 0
rgain3 gain_drive3 gain3 1k
rgain2 gain_drive2 gain2 1k
rgain1 gain_drive1 gain1 1k
rgain0 gain_drive0 gain0 1k

xif_load if_p if_n if_load

.control
let gain_db = vector(16)
let high = 0
let code = 0

.include benches/parts/static_lo.sp
let const.high = v(vdd)

op
* the quad state shows as the dc drive at its gates, because device probes do not survive extraction
let quad_gate_drive_mv = 1e3 * (v(xdut.lob_p) - v(xdut.lob_n))
echo "quad_gate_drive_mv = $&quad_gate_drive_mv"

* the differential voltage across the quad's sources is its rf current times a
* source impedance that no code changes, so it stands for that current
* a hard-switched quad never passes through the balanced state, where its input conductance
* is higher and the triode takes a smaller share, so the middle codes read up to 0.6 dB low
* against conversion, while the range agrees within about 0.1 dB (make conversion-steps)
while code < 16
  let level3 = floor(code / 8) * high
  let level2 = (floor(code / 4) - 2 * floor(code / 8)) * high
  let level1 = (floor(code / 2) - 2 * floor(code / 4)) * high
  let level0 = (code - 2 * floor(code / 2)) * high
  alter vgain3 dc = $&level3
  alter vgain2 dc = $&level2
  alter vgain1 dc = $&level1
  alter vgain0 dc = $&level0
  ac lin 1 2.41g 2.41g
  let point = db(v(xdut.src_p) - v(xdut.src_n))
  let const.gain_db[code] = point
  echo "gain_code$&code = $&point"
  let code = code + 1
end

setplot const
let relative = gain_db - gain_db[15]
let steps = gain_db[1,15] - gain_db[0,14]
let range_db = gain_db[15] - gain_db[0]
let min_step_db = vecmin(steps)
print relative
echo "range_db = $&range_db"
echo "min_step_db = $&min_step_db"
.endc
.end
