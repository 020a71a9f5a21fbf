noise: dsb noise figure estimate at code 15 from .noise of each block
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* quad's noise comes from .noise in static lo states; squall.noise gives the formula
.include ../parts/balun.sp
.include ../parts/if_load.sp

* klu breaks .noise, so the solver is pinned
.options sparse

.param vlo_cm=1.15

vdd vdd 0 {vdd}

* bias references
iibp1 ibp1 0 54.9u
iibp2 ibp2 0 51u
iibp_gm ibp_gm 0 48.6u
iibn_q 0 ibn_q 20u
iibn_lo 0 ibn_lo 20u
isense 0 sense 20u
vlocm lo_cm 0 {vlo_cm}

* 50 ohm port and balun, -40 dBm at 2.41 GHz for the transient
vsrc emf 0 dc 0 ac 1 sin(0 6.325m 2.41g)
rsrc emf port 50
xbalun port rf_p rf_n 0 balun

* lo: a 0 dBm sine about the termination's common mode in the transient,
* then held at the common mode +-0.4 V, or at the common mode, for .noise
vlo_p los_p 0 dc {vlo_cm} sin({vlo_cm} 0.4472 2.4g)
vlo_n los_n 0 dc {vlo_cm} sin({vlo_cm} -0.4472 2.4g)
rlo_p los_p lo_p 50
rlo_n los_n lo_n 50

* blocks with ammeters at the quad sources; code 15 ties the triode gate to vss
xloops ibp1 ibp2 ibp_gm hg1 hg2 hg_gm hi_gm hdr1 hdr2 head vdd 0 header_loops
xlnta rf_p rf_n ln_p ln_n hg1 hg2 hdr1 hdr2 vdd 0 lnta
xgm ln_p ln_n gm_p gm_n gmsrc_p gmsrc_n hg_gm hi_gm head vdd 0 transconductor
vam_q_p gmsrc_p src_p 0
vam_q_n gmsrc_n src_n 0
xshunt gm_p gm_n 0 sense 0 gain_shunt
xquad src_p src_n lob_p lob_n if_p if_n ibn_q vdd 0 quad
xlo lo_p lo_n lo_cm lob_p lob_n ibn_lo vdd 0 lo_buffer

* probes: the differential quad input current as a voltage, and a test current
* into the quad sources that refers the if runs to that current
bquad iq 0 v=(i(vam_q_p) - i(vam_q_n)) / 2
itest src_n src_p dc 0 ac 0

* wire loads and if load
cwire_rf_p rf_p 0 60f
cwire_rf_n rf_n 0 60f
cwire_lo_p lo_p 0 40f
cwire_lo_n lo_n 0 40f
cwire_lob_p lob_p 0 30f
cwire_lob_n lob_n 0 30f
cwire_if_p if_p 0 20f
cwire_if_n if_n 0 20f
xif_load if_p if_n if_load

.control
set wr_vecnames
set wr_singlescale
let lo_high = 0
let lo_low = 0
let lo_mid = 0

* rf chain at both sidebands, one switch of each pair on
op
let const.lo_mid = v(lo_cm)
let const.lo_high = v(lo_cm) + 0.4
let const.lo_low = v(lo_cm) - 0.4
alter vlo_p dc = $&lo_high
alter vlo_n dc = $&lo_low
* a single point leaves only the spectrum plot, which wrdata then writes
noise v(iq) vsrc lin 1 2.39g 2.39g 1
wrdata noise_rf_low.txt all
noise v(iq) vsrc lin 1 2.41g 2.41g 1
wrdata noise_rf_high.txt all

* quad and lo buffer at the if, the same state
noise v(if_p, if_n) itest lin 1 10meg 10meg 1
wrdata noise_if_hard.txt all

* quad and lo buffer at the if, balanced as at a crossing of the lo
alter vlo_p dc = $&lo_mid
alter vlo_n dc = $&lo_mid
noise v(if_p, if_n) itest lin 1 10meg 10meg 1
wrdata noise_if_balanced.txt all

* conversion: quad input current at 2.41 GHz against the if voltage at 10 MHz
save v(if_p) v(if_n) i(vam_q_p) i(vam_q_n)
tran 10p 150n 0 10p
wrdata noise_tran.txt v(if_p) v(if_n) i(vam_q_p) i(vam_q_n)
.endc
.end
