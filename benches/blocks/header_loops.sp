header_loops block bench: stage currents against their ratios, header gates and their ripple
.include ../parts/balun.sp
.include ../parts/if_load.sp

* the ramp is used only by the start-up transient
vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
vss vss 0 0

* bias, with ammeters on the three header references
xbias ibs1 ibs2 ibs_gm ibp_dac ibn_quad ibn_lo lo_cm vdd vss bias
vref1 ibp1 ibs1 0
vref2 ibp2 ibs2 0
vref_gm ibp_gm ibs_gm 0
xref_dac ibp_dac ibp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=23.2 pd=164.6 ps=164.6

* loops on their own ammeter
vloops vdd vdd_loops 0
xloops ibp1 ibp2 ibp_gm hg1 hg2 hg_gm hi_gm hdr1 hdr2 head vdd_loops vss header_loops

* 50 ohm port and balun
vsrc src 0 dc 0
rsrc src port 50
xbal port rf_p rf_n 0 balun
cwire_rf_p rf_p 0 60f
cwire_rf_n rf_n 0 60f

* stages and their loads, code 15
xlnta rf_p rf_n ln_p ln_n hg1 hg2 hdr1 hdr2 vdd vss lnta
xgm ln_p ln_n gm_p gm_n src_p src_n hg_gm hi_gm head vdd vss transconductor
xshunt gm_p gm_n vss sense vss gain_shunt
xquad src_p src_n lob_p lob_n if_p if_n ibn_quad vdd vss quad
xif_load if_p if_n if_load

* lo buffer with its generator at rest behind dc blocks
xlo lo_p lo_n lo_cm lob_p lob_n ibn_lo vdd vss lo_buffer
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50
clo_p lo_emf_p 0 100p
clo_n lo_emf_n 0 100p
cwire_lo_p lo_p 0 40f
cwire_lo_n lo_n 0 40f
cwire_lob_p lob_p 0 30f
cwire_lob_n lob_n 0 30f
cwire_if_p if_p 0 20f
cwire_if_n if_n 0 20f

.control
set noaskquit
set failed = 0

* made before the first analysis, so they sit in the const plot and outlive it
let op_lnta1 = 0
let op_lnta2 = 0
let op_gm = 0
op

* header current over its width ratio times the reference at the bias pin
let i_lnta1 = abs(@m.xlnta.xdevices.xmh1.msky130_fd_pr__pfet_01v8_lvt[id])
let i_lnta2 = abs(@m.xlnta.xdevices.xmh2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_gm = abs(@m.xgm.xdevices.xmhead.msky130_fd_pr__pfet_01v8_lvt[id])
let ratio_lnta1 = i_lnta1 / (78 * i(vref1))
let ratio_lnta2 = i_lnta2 / (27.5 * i(vref2))
let ratio_gm = i_gm / (71 * i(vref_gm))
let stage_lnta1_ma = 1e3 * i_lnta1
let stage_lnta2_ma = 1e3 * i_lnta2
let stage_gm_ma = 1e3 * i_gm
let ref_lnta1_ua = 1e6 * i(vref1)
let ref_lnta2_ua = 1e6 * i(vref2)
let ref_gm_ua = 1e6 * i(vref_gm)
let gate_lnta1_v = v(hg1)
let gate_lnta2_v = v(hg2)
let gate_gm_v = v(hg_gm)
let vds_lnta1_v = v(vdd) - v(hdr1)
let vds_lnta2_v = v(vdd) - v(hdr2)
let vds_gm_v = v(vdd) - v(head)
let loops_ua = 1e6 * i(vloops)
let gm_out_v = v(gm_p)
let const.op_lnta1 = ratio_lnta1
let const.op_lnta2 = ratio_lnta2
let const.op_gm = ratio_gm

echo "ratio_lnta1 = $&ratio_lnta1"
echo "stage_lnta1_ma = $&stage_lnta1_ma"
echo "ref_lnta1_ua = $&ref_lnta1_ua"
echo "gate_lnta1_v = $&gate_lnta1_v"
echo "vds_lnta1_v = $&vds_lnta1_v"
echo "ratio_lnta2 = $&ratio_lnta2"
echo "stage_lnta2_ma = $&stage_lnta2_ma"
echo "ref_lnta2_ua = $&ref_lnta2_ua"
echo "gate_lnta2_v = $&gate_lnta2_v"
echo "vds_lnta2_v = $&vds_lnta2_v"
echo "ratio_gm = $&ratio_gm"
echo "stage_gm_ma = $&stage_gm_ma"
echo "ref_gm_ua = $&ref_gm_ua"
echo "gate_gm_v = $&gate_gm_v"
echo "vds_gm_v = $&vds_gm_v"
echo "gm_out_v = $&gm_out_v"
echo "loops_ua = $&loops_ua"

* reference drain against header drain, the loop's error
let error_lnta1_mv = 1e3 * (v(ibp1) - v(hdr1))
let error_lnta2_mv = 1e3 * (v(ibp2) - v(hdr2))
let error_gm_mv = 1e3 * (v(ibp_gm) - v(head))
let injector_ua = 1e6 * abs(@m.xgm.xdevices.xminj_p.msky130_fd_pr__pfet_01v8_lvt[id])
echo "error_lnta1_mv = $&error_lnta1_mv"
echo "error_lnta2_mv = $&error_lnta2_mv"
echo "error_gm_mv = $&error_gm_mv"
echo "injector_ua = $&injector_ua"

* the gate is in range while the amplifier's four output devices stay in saturation
* min(a, b) is written as (a + b - abs(a - b)) / 2
let sat0 = abs(@m.xloops.xlnta1.xamp.xmtop_minus.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xloops.xlnta1.xamp.xmtop_minus.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat1 = abs(@m.xloops.xlnta1.xamp.xmcas_minus.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xloops.xlnta1.xamp.xmcas_minus.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat2 = abs(@m.xloops.xlnta1.xamp.xmdn_minus.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xloops.xlnta1.xamp.xmdn_minus.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat3 = abs(@m.xloops.xlnta1.xamp.xmdncas_minus.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xloops.xlnta1.xamp.xmdncas_minus.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let up = (sat0 + sat1 - abs(sat0 - sat1)) / 2
let down = (sat2 + sat3 - abs(sat2 - sat3)) / 2
let headroom_lnta1_mv = 500 * (up + down - abs(up - down))
echo "headroom_lnta1_mv = $&headroom_lnta1_mv"
if headroom_lnta1_mv < 0
  echo header_loops failure: the stage 1 gate is out of its range
  set failed = 1
end
let sat0 = abs(@m.xloops.xlnta2.xamp.xmtop_minus.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xloops.xlnta2.xamp.xmtop_minus.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat1 = abs(@m.xloops.xlnta2.xamp.xmcas_minus.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xloops.xlnta2.xamp.xmcas_minus.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat2 = abs(@m.xloops.xlnta2.xamp.xmdn_minus.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xloops.xlnta2.xamp.xmdn_minus.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat3 = abs(@m.xloops.xlnta2.xamp.xmdncas_minus.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xloops.xlnta2.xamp.xmdncas_minus.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let up = (sat0 + sat1 - abs(sat0 - sat1)) / 2
let down = (sat2 + sat3 - abs(sat2 - sat3)) / 2
let headroom_lnta2_mv = 500 * (up + down - abs(up - down))
echo "headroom_lnta2_mv = $&headroom_lnta2_mv"
if headroom_lnta2_mv < 0
  echo header_loops failure: the stage 2 gate is out of its range
  set failed = 1
end
let sat0 = abs(@m.xloops.xgm.xamp.xmtop_minus.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xloops.xgm.xamp.xmtop_minus.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat1 = abs(@m.xloops.xgm.xamp.xmcas_minus.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xloops.xgm.xamp.xmcas_minus.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat2 = abs(@m.xloops.xgm.xamp.xmdn_minus.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xloops.xgm.xamp.xmdn_minus.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat3 = abs(@m.xloops.xgm.xamp.xmdncas_minus.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xloops.xgm.xamp.xmdncas_minus.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let up = (sat0 + sat1 - abs(sat0 - sat1)) / 2
let down = (sat2 + sat3 - abs(sat2 - sat3)) / 2
let headroom_gm_mv = 500 * (up + down - abs(up - down))
echo "headroom_gm_mv = $&headroom_gm_mv"
if headroom_gm_mv < 0
  echo header_loops failure: the transconductor gate is out of its range
  set failed = 1
end

* gate ripple over supply ripple, one when the gate follows vdd exactly
ac lin 10 1meg 10meg
meas ac ripple_lnta1_1mhz find vm(hg1) at=1meg
meas ac ripple_lnta1_10mhz find vm(hg1) at=10meg
meas ac ripple_lnta2_1mhz find vm(hg2) at=1meg
meas ac ripple_lnta2_10mhz find vm(hg2) at=10meg
meas ac ripple_gm_1mhz find vm(hg_gm) at=1meg
meas ac ripple_gm_10mhz find vm(hg_gm) at=10meg
echo "ripple_lnta1_1mhz = $&ripple_lnta1_1mhz"
echo "ripple_lnta1_10mhz = $&ripple_lnta1_10mhz"
echo "ripple_lnta2_1mhz = $&ripple_lnta2_1mhz"
echo "ripple_lnta2_10mhz = $&ripple_lnta2_10mhz"
echo "ripple_gm_1mhz = $&ripple_gm_1mhz"
echo "ripple_gm_10mhz = $&ripple_gm_10mhz"

* start-up from all nodes at zero through a 1 us supply ramp
save i(vref1) i(vref2) i(vref_gm) @m.xlnta.xdevices.xmh1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xlnta.xdevices.xmh2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xgm.xdevices.xmhead.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 30u 0 20n uic
let start_lnta1 = abs(@m.xlnta.xdevices.xmh1.msky130_fd_pr__pfet_01v8_lvt[id]) / (78 * i(vref1))
let start_lnta2 = abs(@m.xlnta.xdevices.xmh2.msky130_fd_pr__pfet_01v8_lvt[id]) / (27.5 * i(vref2))
let start_gm = abs(@m.xgm.xdevices.xmhead.msky130_fd_pr__pfet_01v8_lvt[id]) / (71 * i(vref_gm))
meas tran start_ratio_lnta1 find start_lnta1 at=30u
meas tran start_ratio_lnta2 find start_lnta2 at=30u
meas tran start_ratio_gm find start_gm at=30u
echo "start_ratio_lnta1 = $&start_ratio_lnta1"
echo "start_ratio_lnta2 = $&start_ratio_lnta2"
echo "start_ratio_gm = $&start_ratio_gm"
if abs(start_ratio_lnta1 / op_lnta1 - 1) > 0.01 or abs(start_ratio_lnta2 / op_lnta2 - 1) > 0.01 or abs(start_ratio_gm / op_gm - 1) > 0.01
  echo header_loops failure: the start-up transient ends more than 1% from the operating point
  set failed = 1
end
.endc
.end
