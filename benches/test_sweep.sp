test_sweep: production-test sequencer stepping the receiver's gain code 0 to 15
.include cells/squall_rx.sp
.include benches/parts/balun.sp
.include benches/parts/if_load.sp

vsupply vdd 0 {vdd}
xdut rf_p rf_n lo_p lo_n if_p if_n gain3 gain2 gain1 gain0 vdd 0 squall_rx

* rf port terminated, no tone
vrf rf_emf 0 dc 0
rrf rf_emf port 50
xbalun port rf_p rf_n 0 balun

* lo generator idle, 50 ohm a side through dc blocks
rlo_p lo_ac_p 0 50
rlo_n lo_ac_n 0 50
clo_p lo_ac_p lo_p 100p
clo_n lo_ac_n lo_n 100p

xif_load if_p if_n if_load

* tester reset and test enable, with the clock made in the rtl driver
vrst rst_n 0 pwl(0 0 500n 0 500.2n {vdd})
vtest test_en 0 pwl(0 0 1000n 0 1000.2n {vdd})
atester [rst_n test_en] [rst_n_d test_en_d] tester_in
.model tester_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})

* sequencer rtl in icarus
asequencer [rst_n_d test_en_d] [gain3_d gain2_d gain1_d gain0_d strobe_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/test_sweep/test_sweep_driver.vvp"]

* logic output stage, a kit inverter pair on each gain bit after the bridge
alogic [gain3_d gain2_d gain1_d gain0_d strobe_d] [gain3_l gain2_l gain1_l gain0_l strobe] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

.subckt gain_driver in out vdd vss
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gain_driver

xdrive3 gain3_l gain3 vdd 0 gain_driver
xdrive2 gain2_l gain2 vdd 0 gain_driver
xdrive1 gain1_l gain1 vdd 0 gain_driver
xdrive0 gain0_l gain0 vdd 0 gain_driver

* route from the logic to the gain pins
cwire3 gain3 0 20f
cwire2 gain2 0 20f
cwire1 gain1 0 20f
cwire0 gain0 0 20f

.control
* one analysis only, because an icarus run cannot be restarted after an op
* 16 codes of 128 clocks from the first clock edge after 1 us, and the end of code 15's dwell
save v(xdut.vgate) v(strobe) v(gain3) v(gain2) v(gain1) v(gain0)
tran 1n 42.3u 0 5n
set wr_vecnames
set wr_singlescale
wrdata test_sweep.txt v(xdut.vgate) v(strobe) v(gain3) v(gain2) v(gain1) v(gain0)
.endc
.end
