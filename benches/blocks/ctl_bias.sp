ctl_bias: bias currents into the receiving references, supply current and lo_cm

* the bias block and the receiving references on their own supplies
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
xbias ibp_lnta1 ibp_lnta2 ibp_gm ibp_dac ibn_quad ibn_lo lo_cm vdd 0 bias

* receiving references, sized as in their blocks, each behind an ammeter
.include ../parts/bias_loads.sp
xloads ref_lnta1 ref_lnta2 ref_gm ref_dac ref_quad ref_lo vdd_load 0 bias_loads
vm_lnta1 ibp_lnta1 ref_lnta1 0
vm_lnta2 ibp_lnta2 ref_lnta2 0
vm_gm ibp_gm ref_gm 0
vm_dac ibp_dac ref_dac 0
vm_quad ref_quad ibn_quad 0
vm_lo ref_lo ibn_lo 0

* lo_cm load test, 5 uA out of and into the node
ilocm lo_cm 0 dc 0

.control
set noaskquit
op
let icore = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let i_lnta1 = -1e6 * i(vm_lnta1)
let i_lnta2 = -1e6 * i(vm_lnta2)
let i_gm = -1e6 * i(vm_gm)
let i_dac = -1e6 * i(vm_dac)
let i_quad = -1e6 * i(vm_quad)
let i_lo = -1e6 * i(vm_lo)
let isupply = -1e6 * i(vdd)
let vcm = v(lo_cm)
let istart = 1e6 * abs(@m.xbias.xmsu_inj.msky130_fd_pr__nfet_01v8[id])
let rb_ohm = v(xbias.nrb) / @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let gm_rb = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[gm] * rb_ohm
echo core_ua = $&icore
echo ibp_lnta1_ua = $&i_lnta1
echo ibp_lnta2_ua = $&i_lnta2
echo ibp_gm_ua = $&i_gm
echo ibp_dac_ua = $&i_dac
echo ibn_quad_ua = $&i_quad
echo ibn_lo_ua = $&i_lo
echo bias_supply_ua = $&isupply
echo lo_cm = $&vcm
echo startup_ua = $&istart
echo rb_ohm = $&rb_ohm
echo gm_rb = $&gm_rb
set lo_cm_op = $&vcm

alter ilocm dc = 5u
op
let shift_out = v(lo_cm) - $lo_cm_op
echo lo_cm_shift_5ua_out = $&shift_out
alter ilocm dc = -5u
op
let shift_in = v(lo_cm) - $lo_cm_op
echo lo_cm_shift_5ua_in = $&shift_in
.endc
.end
