balun block bench, loaded by the I and Q transconductors
vdd VDD 0 {vdd}
.param tone=0.05

* source: LNA output level through 100 ohm, two tones for the transient
vsig SRC TWO dc 1.8 ac 1 sin(0 {tone} 930e6)
vsig2 TWO 0 dc 0 sin(0 {tone} 950e6)
rsrc SRC IN 100

* device under test and its loads
ibal VDD IBB 50u
vbal VDD VDDB 0
xdut VDDB 0 IN OUTP OUTN IBB balun
igi VDD IBI 100u
igq VDD IBQ 100u
xgmi VDD 0 OUTP OUTN DPI DNI IBI mixer_gm
xgmq VDD 0 OUTP OUTN DPQ DNQ IBQ mixer_gm
vdpi DPI 0 0.7
vdni DNI 0 0.7
vdpq DPQ 0 0.7
vdnq DNQ 0 0.7

.control
set num_threads=1
op
let ibal_ma = i(vbal)*1000 + 0.05
echo "supply_ma = $&ibal_ma"
print v(ibb) v(xdut.gcs) v(xdut.gcd) v(xdut.dcs) v(xdut.scs) v(xdut.scd) v(xdut.ssk) v(outp) v(outn)
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
print @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm]
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gm]

* gain, balance and band flatness
ac lin 36 925e6 960e6
let gp = v(outp)/v(in)
let gn = v(outn)/v(in)
let gdb = db(gp - gn)
let bal = db(gp) - db(gn)
let ph = 180/pi*cph(gp/gn)
let ph = ph + 360*(ph lt 0)
meas ac gain_db find gdb at=940e6
meas ac balance_db find bal at=940e6
meas ac phase_deg find ph at=940e6
meas ac gain_min_db min gdb
meas ac gain_max_db max gdb
meas ac balance_min_db min bal
meas ac balance_max_db max bal
meas ac phase_min_deg min ph
meas ac phase_max_deg max ph

* input admittance at 940 MHz
let yin = (v(src) - v(in)) / 100 / v(in)
let cin = imag(yin) / (2*pi*frequency) * 1e15
let rin = 1 / real(yin)
meas ac cin_ff find cin at=940e6
meas ac rin_ohm find rin at=940e6

* output coupling high-pass with the transconductor gate bias
ac dec 100 1e6 1e9
let hp = db(v(outp)/v(xdut.scd))
let hn = db(v(outn)/v(xdut.dcs))
meas ac coupling_p_db find hp at=940e6
meas ac coupling_n_db find hn at=940e6
let hp = hp - coupling_p_db
let hn = hn - coupling_n_db
meas ac hp_corner_p when hp=-3 rise=1
meas ac hp_corner_n when hn=-3 rise=1
let hp_corner_mhz = 1e-6 * (hp_corner_p lt hp_corner_n ? hp_corner_p : hp_corner_n)
echo "hp_corner_mhz = $&hp_corner_mhz"
let gd = db((v(outp) - v(outn))/v(in))
meas ac gain_10mhz_db find gd at=10e6

* noise at the differential output
noise v(outp,outn) vsig lin 1 940e6 940e6
let onoise_nv = onoise_spectrum*1e9
let inoise_nv = inoise_spectrum*1e9
echo "onoise_nv_rthz = $&onoise_nv"
echo "inoise_nv_rthz = $&inoise_nv"
* Balun noise alone takes out the 100 ohm source; the NF estimate puts it
* behind 16 dB of LNA gain with 2.5 dB NF and a matched 50 ohm source.
let ebal2 = inoise_spectrum^2 - 4*1.380649e-23*300.15*100
let ebal_nv = sqrt(ebal2)*1e9
echo "added_in_nv_rthz = $&ebal_nv"
let nf_after = 10*log10(10^0.25 + ebal2/(0.447e-9*10^0.8)^2)
echo "nf_after_balun_db = $&nf_after"

* two-tone IIP3 at the input, 930 and 950 MHz, window of 100 ns after 60 ns
setplot const
option reltol=1e-5 abstol=1e-13 vntol=1e-8
tran 5p 160n 0 5p
linearize v(outp) v(outn) v(in)
let m = time ge 60n
let vo = v(outp) - v(outn)
let wn = mean(m)
let c1 = mean(vo*m*cos(2*pi*930e6*time))
let s1 = mean(vo*m*sin(2*pi*930e6*time))
let c3 = mean(vo*m*cos(2*pi*910e6*time))
let s3 = mean(vo*m*sin(2*pi*910e6*time))
let c2 = mean(vo*m*cos(2*pi*950e6*time))
let s2 = mean(vo*m*sin(2*pi*950e6*time))
let c4 = mean(vo*m*cos(2*pi*970e6*time))
let s4 = mean(vo*m*sin(2*pi*970e6*time))
let ci = mean(v(in)*m*cos(2*pi*930e6*time))
let si = mean(v(in)*m*sin(2*pi*930e6*time))
let a1 = 2*sqrt(c1^2 + s1^2)/wn
let a2 = 2*sqrt(c2^2 + s2^2)/wn
let a3 = 2*sqrt(c3^2 + s3^2)/wn
let a4 = 2*sqrt(c4^2 + s4^2)/wn
let ain = 2*sqrt(ci^2 + si^2)/wn
let lo = a1*sqrt(a1/a3)
let hi = a2*sqrt(a2/a4)
let iip3_out = lo lt hi ? lo : hi
let tone_gain = (a1 + a2)/2/ain
let iip3_in_v = iip3_out/tone_gain
let im3_dbc = db((a3 gt a4 ? a3 : a4)/a1)
let iip3_rfin_dbm = 10*log10((iip3_in_v/10^0.8)^2/100*1000)
let ain_mv = ain*1000
echo "tone_in_mv = $&ain_mv"
echo "im3_dbc = $&im3_dbc"
echo "iip3_in_v = $&iip3_in_v"
echo "iip3_rfin_dbm = $&iip3_rfin_dbm"
.endc
.end
