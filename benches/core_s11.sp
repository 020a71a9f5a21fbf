rf_core input match through the balun from 2.40 to 2.48 GHz, gain shunt off and fully on
.include cells/rf_core.sp
.include cells/header_loops.sp
.include benches/parts/balun.sp
.include benches/parts/if_load.sp

vsupply vdd 0 {vdd}
xcore rf_p rf_n in1_p in1_n s1_p s1_n ln_p ln_n gate_p gate_n gm_p gm_n src_p src_n src_p src_n
+ lob_p lob_n if_p if_n vgate sense hg_lnta1 hg_lnta2 hg_gm hi_gm hdr_lnta1 hdr_lnta2 hdr_gm ibn_quad vdd 0 rf_core
xloops ibp_lnta1 ibp_lnta2 ibp_gm hg_lnta1 hg_lnta2 hg_gm hi_gm hdr_lnta1 hdr_lnta2 hdr_gm vdd 0 header_loops

vrf rf_emf 0 dc 0 ac 1
rrf rf_emf port 50
xbalun port rf_p rf_n 0 balun

* bias references, the loop currents of the bias sinks at tt with 2 Mohm across, as a mirror output
iibp_lnta1 ibp_lnta1 0 54.9u
ribp_lnta1 ibp_lnta1 0 2meg
iibp_lnta2 ibp_lnta2 0 51u
ribp_lnta2 ibp_lnta2 0 2meg
iibp_gm ibp_gm 0 48.6u
ribp_gm ibp_gm 0 2meg
iibn_quad vdd ibn_quad 20u
ribn_quad vdd ibn_quad 2meg

* string current of the dac replica into the sense node
isense vdd sense 19.5u
rsense vdd sense 2meg

* shunt gate through the dac filter, 0 V for code 15
vgate gate_drive 0 0
rgate gate_drive vgate 10k
cgate vgate 0 1.25p

* static quad state at the cml levels, 400 ohm a side
vlob_p lob_drive_p 0 {vdd}
vlob_n lob_drive_n 0 {vdd - 0.6}
rlob_p lob_drive_p lob_p 400
rlob_n lob_drive_n lob_n 400

xif_load if_p if_n if_load

.control
let worst = vector(2)
let high = 0
op
let const.high = v(vdd)

* with a 1 V source behind 50 ohm, s11 = 2 v(port) - 1
ac lin 17 2.40g 2.48g
let s11_off = vecmax(db(2 * v(port) - 1))
let const.worst[0] = s11_off
echo "s11_shunt_off_db = $&s11_off"

alter vgate dc = $&high
ac lin 17 2.40g 2.48g
let s11_on = vecmax(db(2 * v(port) - 1))
let const.worst[1] = s11_on
echo "s11_shunt_on_db = $&s11_on"

setplot const
let s11_db = vecmax(worst)
echo "s11_db = $&s11_db"
.endc
.end
