* static lo states about lo_cm, as control lines to .include inside .control
* lo_cm is read with rlo_p and rlo_n lifted off, because through 50 ohm the lo sources would pull it to their own
let lo_high = 0
let lo_low = 0
let lo_mid = 0
alter rlo_p r = 1e12
alter rlo_n r = 1e12
op
let const.lo_mid = v(xdut.lo_cm)
let const.lo_high = v(xdut.lo_cm) + 0.4
let const.lo_low = v(xdut.lo_cm) - 0.4
echo "lo common mode: $&lo_mid V"
alter rlo_p r = 50
alter rlo_n r = 50
alter vlo_p dc = $&lo_high
alter vlo_n dc = $&lo_low
