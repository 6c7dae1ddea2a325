* lna: match, gain and noise figure with coils, pad and balun load
.param vdd=1.8

vdd VDD 0 {vdd}
vs P 0 dc 0 ac 1
rs P RFIN 50 noisy=0
cpad RFIN 0 150f
ib VDD IB 50u
xdut VDD 0 RFIN GIN G S D IB lna
xlg GIN G coil l=18.3n
xls S 0 coil l=1.5n
xld VDD D coil l=10n
cbalun D 0 100f

.control
set num_threads=1
op
let m1_id_ma = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] * 1e3
let m1_vgs = v(G) - v(S)
let m1_vds = v(xdut.X) - v(S)
let d_dc_v = v(D)
print m1_id_ma m1_vgs m1_vds d_dc_v

* match and gain
ac lin 71 905e6 975e6
let s11 = db(2 * v(RFIN) / v(P) - 1)
let gain = db(v(D) / v(RFIN))
meas ac s11_db max s11 from=925e6 to=960e6
meas ac gain_db find gain at=940e6
meas ac gain_min_db min gain from=925e6 to=960e6
meas ac gain_max_db max gain from=925e6 to=960e6

* noise figure against a noiseless 50 ohm source at 290 K
noise v(D) vs lin 3 930e6 950e6
setplot noise1
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_db = nf[1]
print nf_db
.endc
.end
