mix_static: transconductor, gain shunt and static quad at 2.41 GHz
.include ../parts/if_load.sp

.param vlo_cm=1.15 vlo_step=0.4

* supplies, one a block
vdd_gm vdd_gm 0 {vdd}
vdd_q vdd_q 0 {vdd}
vdd_lo vdd_lo 0 {vdd}

* bias references
iibp_gm ibp_gm 0 48.6u
iibp1 ibp1 0 54.9u
iibp2 ibp2 0 51u
iibn_q 0 ibn_q 20u
iibn_lo 0 ibn_lo 20u
isense 0 sense 20u
vlocm lo_cm 0 {vlo_cm}

* differential rf through 100 ohm a side
vrf_p rfs_p 0 dc 0 ac 0.5
vrf_n rfs_n 0 dc 0 ac 0.5 180
rrf_p rfs_p in_p 100
rrf_n rfs_n in_n 100

* static lo, one switch of each pair on
vlo_p los_p 0 {vlo_cm+vlo_step}
vlo_n los_n 0 {vlo_cm-vlo_step}
rlo_p los_p lo_p 50
rlo_n los_n lo_n 50

* blocks with ammeters at the quad sources and the shunt
xloops ibp1 ibp2 ibp_gm hg1 hg2 hg_gm hi_gm vdd_gm vdd_gm head vdd_gm 0 header_loops
xgm in_p in_n gm_p gm_n gmsrc_p gmsrc_n hg_gm hi_gm head vdd_gm 0 transconductor
vam_q_p gmsrc_p src_p 0
vam_q_n gmsrc_n src_n 0
vam_s_p gm_p sh_p 0
vam_s_n gm_n sh_n 0
xshunt sh_p sh_n gate sense 0 gain_shunt
vgate gate 0 0
xquad src_p src_n lob_p lob_n if_p if_n ibn_q vdd_q 0 quad
xlo lo_p lo_n lo_cm lob_p lob_n ibn_lo vdd_lo 0 lo_buffer

* wire loads and if load
cwire_lo_p lo_p 0 40f
cwire_lo_n lo_n 0 40f
cwire_lob_p lob_p 0 30f
cwire_lob_n lob_n 0 30f
cwire_if_p if_p 0 20f
cwire_if_n if_n 0 20f
xif_load if_p if_n if_load

.control
op
let gm_out_v = v(gm_p)
let gm_gate_v = v(xgm.gate_p)
let src_v = v(src_p)
let sw_on_ua = 1e6*@m.xquad.xdevices.xmsw_1.msky130_fd_pr__nfet_01v8_lvt[id]
let sw_off_ua = 1e6*@m.xquad.xdevices.xmsw_2.msky130_fd_pr__nfet_01v8_lvt[id]
let sw_on_gm_ms = 1e3*@m.xquad.xdevices.xmsw_1.msky130_fd_pr__nfet_01v8_lvt[gm]
let idd_gm_ma = -1e3*i(vdd_gm)
let idd_quad_ma = -1e3*i(vdd_q)
let idd_lo_ma = -1e3*i(vdd_lo)
echo "gm_header_v = $&v(head)"
let gm_nmos_vds = @m.xgm.xdevices.xmn_p.msky130_fd_pr__nfet_01v8_lvt[vds]
let gm_nmos_vdsat = @m.xgm.xdevices.xmn_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_nmos_vth = @m.xgm.xdevices.xmn_p.msky130_fd_pr__nfet_01v8_lvt[vth]
print gm_nmos_vds gm_nmos_vdsat gm_nmos_vth
print gm_out_v gm_gate_v src_v sw_on_ua sw_off_ua sw_on_gm_ms idd_gm_ma idd_quad_ma idd_lo_ma

ac lin 1 2.41g 2.41g
let iq = (i(vam_q_p) - i(vam_q_n))/2
let is = (i(vam_s_p) - i(vam_s_n))/2
let vin = v(in_p) - v(in_n)
let gm_side_ms = 1e3*mag(iq + is)/mag(vin/2)
let iq_ua_per_v = 1e6*mag(iq)/mag(vin)
let eta_code15 = mag(iq)/mag(iq + is)
let yin = -i(vrf_p)/v(in_p)
let cin_ff = 1e15*imag(yin)/(2*pi*2.41e9)
let rin_kohm = 1e-3/real(yin)
let iq_code15 = mag(iq)
print gm_side_ms iq_ua_per_v eta_code15 cin_ff rin_kohm

alter vgate dc=1.5
ac lin 1 2.41g 2.41g
let iq = (i(vam_q_p) - i(vam_q_n))/2
let is = (i(vam_s_p) - i(vam_s_n))/2
let eta_gate_high = mag(iq)/mag(iq + is)
let shunt_loss_db = 20*log10(ac1.iq_code15/mag(iq))
print eta_gate_high shunt_loss_db
.endc
.end
