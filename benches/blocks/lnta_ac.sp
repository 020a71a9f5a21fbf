lnta block bench: gains, input match, noise and supply current through the balun
.include ../parts/balun.sp

vdd vdd 0 {vdd}
vdd_gm vdd_gm 0 {vdd}
vss vss 0 0

* 50 ohm port and balun
vsrc src 0 dc 0 ac 1
rsrc src port 50
xbal port bal_p bal_n 0 balun
vsense_p bal_p rf_p 0
vsense_n bal_n rf_n 0
cwire_rf_p rf_p 0 60f
cwire_rf_n rf_n 0 60f

xdut rf_p rf_n out_p out_n hg1 hg2 hdr1 hdr2 vdd vss lnta
xloops ibp1 ibp2 ibp_gm hg1 hg2 hg_gm hi_gm hdr1 hdr2 head vdd vss header_loops
ib1 ibp1 0 54.9u
ib2 ibp2 0 51u

* transconductor load on its own supply, sources into 100 ohm for the quad
xgm out_p out_n gm_p gm_n src_p src_n hg_gm hi_gm head vdd_gm vss transconductor
ib_gm ibp_gm 0 48.6u
rquad_p src_p 0 100
rquad_n src_n 0 100

.control
ac lin 17 2.40g 2.48g
let s11 = db(2*v(port) - 1)
let a1 = mag((v(xdut.s1_p) - v(xdut.s1_n)) / (v(xdut.in1_p) - v(xdut.in1_n)))
let a2 = mag((v(out_p) - v(out_n)) / (v(xdut.s1_p) - v(xdut.s1_n)))
let zin = (v(rf_p) - v(rf_n)) / i(vsense_p)
let rin = real(zin) / 2
let xin = imag(zin) / 2
let rpar = 1 / real(2 / zin)
let av = mag((v(out_p) - v(out_n)) / v(port))
meas ac s11_worst max s11
meas ac a1_2g41 find a1 at=2.41e9
meas ac a2_2g41 find a2 at=2.41e9
meas ac rin_2g41 find rin at=2.41e9
meas ac xin_2g41 find xin at=2.41e9
meas ac rpar_2g41 find rpar at=2.41e9
meas ac av_2g41 find av at=2.41e9
echo "s11_db = $&s11_worst"
let a1_db = 20*log10(a1_2g41)
let a2_db = 20*log10(a2_2g41)
let av_port_db = 20*log10(av_2g41)
echo "a1_db = $&a1_db"
echo "a2_db = $&a2_db"
echo "rin_ohm = $&rin_2g41"
echo "xin_ohm = $&xin_2g41"
echo "rin_parallel_ohm = $&rpar_2g41"
echo "av_port_db = $&av_port_db"

* meas has no noise mode, so the noise factor is read from the spectrum plot as the
* whole output noise over the part that comes from the 50 ohm port
* ngspice holds the port's resistor at the circuit temperature, so its excess is rescaled to a 290 K source
noise v(out_p, out_n) vsrc lin 1 2.41g 2.41g 1
setplot noise1
let source_kelvin = @rsrc[temp] + 273.15
let nf_db = 10*log10(1 + ((onoise_spectrum / onoise_rsrc)^2 - 1) * source_kelvin / 290)
echo "nf_db = $&nf_db"

option noinit
tran 10p 20n
meas tran idd_avg avg i(vdd) from=10n to=20n
let idd_ma = -1000*idd_avg
echo "idd_ma = $&idd_ma"
.endc
.end
