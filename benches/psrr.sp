squall_rx supply rejection at 1 and 10 MHz, both quad states, codes 0 and 15
.include cells/squall_rx.sp
.include benches/parts/balun.sp
.include benches/parts/if_load.sp

vsupply vdd 0 dc {vdd} ac 1
xdut rf_p rf_n lo_p lo_n if_p if_n gain3 gain2 gain1 gain0 vdd 0 squall_rx

rrf port 0 50
xbalun port rf_p rf_n 0 balun

* static lo from a quiet generator, set once the operating point is known
* each state is shown by the dc drive at the quad gates, because device probes do not survive extraction
vlo_p lo_emf_p 0 dc 1.55
vlo_n lo_emf_n 0 dc 0.75
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

* gain bits from logic on the shared supply: high follows vdd, low sits on vss
rhigh3 vdd gain3 1k
rhigh2 vdd gain2 1k
rhigh1 vdd gain1 1k
rhigh0 vdd gain0 1k
rlow3 gain3 0 1e12
rlow2 gain2 0 1e12
rlow1 gain1 0 1e12
rlow0 gain0 0 1e12

xif_load if_p if_n if_load

.control
let rejection = vector(8)
let case = 0

.include benches/parts/static_lo.sp

* cases: code 15 then code 0, each in both quad states
while case < 4
  if case = 2
    alter rhigh3 r = 1e12
    alter rhigh2 r = 1e12
    alter rhigh1 r = 1e12
    alter rhigh0 r = 1e12
    alter rlow3 r = 1k
    alter rlow2 r = 1k
    alter rlow1 r = 1k
    alter rlow0 r = 1k
  end
  if case = 0 | case = 2
    alter vlo_p dc = $&lo_high
    alter vlo_n dc = $&lo_low
  else
    alter vlo_p dc = $&lo_low
    alter vlo_n dc = $&lo_high
  end
  if case < 2
    op
    let state_lo_mv = 1e3 * (v(xdut.lob_p) - v(xdut.lob_n))
    echo "state $&case quad gate drive: $&state_lo_mv mV"
  end
  ac lin 1 1meg 1meg
  let ratio = -db(v(if_p) - v(if_n))
  let const.rejection[2 * case] = ratio
  ac lin 1 10meg 10meg
  let ratio = -db(v(if_p) - v(if_n))
  let const.rejection[2 * case + 1] = ratio
  let case = case + 1
end

setplot const
print rejection
let psrr_db = vecmin(rejection)
echo "psrr_db = $&psrr_db"
.endc
.end
