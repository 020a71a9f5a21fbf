squall_rx input match from 2.40 to 2.48 GHz at codes 0 and 15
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

vgain gain_drive 0 0
rgain3 gain_drive gain3 1k
rgain2 gain_drive gain2 1k
rgain1 gain_drive gain1 1k
rgain0 gain_drive gain0 1k

xif_load if_p if_n if_load

.control
let worst = vector(2)
let high = 0

.include benches/parts/static_lo.sp
let const.high = v(vdd)

* with a 1 V source behind 50 ohm, s11 = 2 v(port) - 1
ac lin 17 2.40g 2.48g
let s11_code0 = vecmax(db(2 * v(port) - 1))
let const.worst[0] = s11_code0
echo "s11_code0_db = $&s11_code0"

alter vgain dc = $&high
ac lin 17 2.40g 2.48g
let s11_code15 = vecmax(db(2 * v(port) - 1))
let const.worst[1] = s11_code15
echo "s11_code15_db = $&s11_code15"

setplot const
let s11_db = vecmax(worst)
echo "s11_db = $&s11_db"
.endc
.end
