startup: bias start-up from all nodes at zero after supply ramps of 1 us and 100 us

.include benches/parts/bias_loads.sp

* three copies: one for the operating point and one for each ramp
vdd_op vdd_op 0 {vdd}
xbias_op p1o p2o p3o p4o n1o n2o cmo vdd_op 0 bias
xload_op p1o p2o p3o p4o n1o n2o vdd_op 0 bias_loads

vdd_fast vdd_fast 0 pwl(0 0 1u {vdd})
xbias_fast p1f p2f p3f p4f n1f n2f cmf vdd_fast 0 bias
xload_fast p1f p2f p3f p4f n1f n2f vdd_fast 0 bias_loads

vdd_slow vdd_slow 0 pwl(0 0 100u {vdd})
xbias_slow p1s p2s p3s p4s n1s n2s cms vdd_slow 0 bias
xload_slow p1s p2s p3s p4s n1s n2s vdd_slow 0 bias_loads

.control
set noaskquit
set failed = 0

* designed point and the live operating point
* the core holds gm times RB at one, so its current follows mobility and RB over the corners
* (20 uA at tt, 27 uA at ff, 85 C and low resistors); a dead or half-started core misses one
op
let iop = @m.xbias_op.xmn1.msky130_fd_pr__nfet_01v8[id]
let iop_ua = 1e6 * iop
let gm_rb = @m.xbias_op.xmn1.msky130_fd_pr__nfet_01v8[gm] * v(xbias_op.nrb) / @m.xbias_op.xmn2.msky130_fd_pr__nfet_01v8[id]
echo op_core_ua = $&iop_ua
echo op_gm_rb = $&gm_rb
set iop_value = $&iop
if abs(gm_rb - 1) > 0.2
  echo startup failure: the operating point has gm times RB of $&gm_rb, more than 20% from one
  set failed = 1
end

* both ramps from zero
save @m.xbias_fast.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xbias_slow.xmn1.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias_slow.xmsu_inj.msky130_fd_pr__nfet_01v8[id] @m.xbias_fast.xmsu_inj.msky130_fd_pr__nfet_01v8[id]
tran 10n 130u 0 50n uic
let ifast = @m.xbias_fast.xmn1.msky130_fd_pr__nfet_01v8[id]
let islow = @m.xbias_slow.xmn1.msky130_fd_pr__nfet_01v8[id]
let err_fast = abs(ifast / $iop_value - 1)
let err_slow = abs(islow / $iop_value - 1)
meas tran end_fast find err_fast at=130u
meas tran end_slow find err_slow at=130u
meas tran peak_fast max ifast from=1u to=130u
meas tran peak_slow max islow from=100u to=130u
let overshoot_fast = 100 * (peak_fast / $iop_value - 1)
let overshoot_slow = 100 * (peak_slow / $iop_value - 1)
echo overshoot_fast_pct = $&overshoot_fast
echo overshoot_slow_pct = $&overshoot_slow

if end_fast > 0.05
  echo startup failure: the 1 us ramp ends $&end_fast away from the operating point
  set failed = 1
end
if end_slow > 0.05
  echo startup failure: the 100 us ramp ends $&end_slow away from the operating point
  set failed = 1
end

* last entry into the 5% band, counted from the end of each ramp
if $failed = 0
  meas tran in_fast when err_fast=0.05 cross=last
  meas tran in_slow when err_slow=0.05 cross=last
  let settle_fast = 1e6 * (in_fast - 1u)
  let settle_slow = 1e6 * (in_slow - 100u)
  if settle_fast < 0
    let settle_fast = 0
  end
  if settle_slow < 0
    let settle_slow = 0
  end
  echo settle_fast_us = $&settle_fast
  echo settle_slow_us = $&settle_slow
  let settle = settle_fast
  if settle_slow > settle_fast
    let settle = settle_slow
  end
  echo settle_us = $&settle
else
  echo settle_us = 130
end

* start-up injector after settling
meas tran inj_fast find @m.xbias_fast.xmsu_inj.msky130_fd_pr__nfet_01v8[id] at=130u
meas tran inj_slow find @m.xbias_slow.xmsu_inj.msky130_fd_pr__nfet_01v8[id] at=130u
let inj = 1e9 * max(abs(inj_fast), abs(inj_slow))
echo startup_device_na = $&inj
.endc
.end
