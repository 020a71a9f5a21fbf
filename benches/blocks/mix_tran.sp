mix_tran: transconductor, gain shunt, quad and lo buffer with a running lo
.include ../parts/if_load.sp

.param vlo_cm=1.15 flo=2.40g frf=2.41g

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

* rf, 20 mV a side through 100 ohm a side
vrf_p rfs_p 0 dc 0 sin(0 20m {frf})
vrf_n rfs_n 0 dc 0 sin(0 -20m {frf})
rrf_p rfs_p in_p 100
rrf_n rfs_n in_n 100

* lo, 0 dBm available into 100 ohm differential, through dc blocks
vlo_p los_p 0 dc 0 sin(0 0.4472 {flo})
vlo_n los_n 0 dc 0 sin(0 -0.4472 {flo})
rlo_p los_p lob_src_p 50
rlo_n los_n lob_src_n 50
cblk_p lob_src_p lo_p 100p
cblk_n lob_src_n lo_n 100p

* blocks with ammeters at the quad sources
xloops ibp1 ibp2 ibp_gm hg1 hg2 hg_gm hi_gm vdd_gm vdd_gm head vdd_gm 0 header_loops
xgm in_p in_n gm_p gm_n gmsrc_p gmsrc_n hg_gm hi_gm head vdd_gm 0 transconductor
vam_q_p gmsrc_p src_p 0
vam_q_n gmsrc_n src_n 0
xshunt gm_p gm_n gate sense 0 gain_shunt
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

* rf and lo both sit at zero at the operating point, so the quad is balanced there
.control
op
let isw = @m.xquad.xdevices.xmsw_1.msky130_fd_pr__nfet_01v8_lvt[id]
let gmsw = @m.xquad.xdevices.xmsw_1.msky130_fd_pr__nfet_01v8_lvt[gm]
let vsw_mv = 1e3*2*isw/gmsw
let rl_ohm = (v(vdd_q) - v(if_p))/(-i(vdd_q)/2)
print vsw_mv rl_ohm

* if load with the switches taken as ideal current sources, 2 pF and 20 fF a pin
let yif = 1/(2*rl_ohm) + 1/10k + j(2*pi*10e6*2.02e-12/2)
let zload = 1/mag(yif)

save v(if_p) v(if_n) v(in_p) v(in_n) v(lob_p) v(lob_n) i(vam_q_p) i(vam_q_n) i(vdd_gm) i(vdd_q) i(vdd_lo)
tran 10p 150n 50n
linearize
* last 100 ns, exactly one if period, 240 lo and 241 rf periods
let npts = 10000
let vif = v(if_p)[0,npts-1] - v(if_n)[0,npts-1]
let irf = (i(vam_q_p)[0,npts-1] - i(vam_q_n)[0,npts-1])/2
let vrf = v(in_p)[0,npts-1] - v(in_n)[0,npts-1]
let vlob = v(lob_p)[0,npts-1] - v(lob_n)[0,npts-1]
let tw = time[0,npts-1] - time[0]
let wif = 2*pi*10e6*tw
let wrf = 2*pi*2.41e9*tw
let wlo = 2*pi*2.40e9*tw
let vif_mv = 1e3*2*sqrt(mean(vif*cos(wif))^2 + mean(vif*sin(wif))^2)
let irf_ua = 1e6*2*sqrt(mean(irf*cos(wrf))^2 + mean(irf*sin(wrf))^2)
let vrf_mv = 1e3*2*sqrt(mean(vrf*cos(wrf))^2 + mean(vrf*sin(wrf))^2)
let vlo_mv = 1e3*2*sqrt(mean(vlob*cos(wlo))^2 + mean(vlob*sin(wlo))^2)
let zif_ohm = op1.zload
let iif_ua = 1e3*vif_mv/zif_ohm
let commutation = iif_ua/irf_ua
let gc_ms = iif_ua/vrf_mv
let lo_margin = vlo_mv/op1.vsw_mv
let idd_gm_ma = -1e3*mean(i(vdd_gm)[0,npts-1])
let idd_quad_ma = -1e3*mean(i(vdd_q)[0,npts-1])
let idd_lo_ma = -1e3*mean(i(vdd_lo)[0,npts-1])
print zif_ohm vif_mv vrf_mv irf_ua iif_ua commutation gc_ms vlo_mv lo_margin idd_gm_ma idd_quad_ma idd_lo_ma
.endc
.end
