ac: input match and noise of the LNA and balun, loaded by both mixer transconductors
.include circuits/rxfe.spice
.include circuits/mixer_i.spice
.include circuits/mixer_q.spice
.include benches/stimulus.spice

vdd vdd 0 {vdd}

* noiseless 50 ohm source, so the noise figure is referred to 290 K below
vrf rf_open 0 dc 0 ac 1
rrf rf_open rfin 50 noisy=0
cpad rfin 0 150f

* LO pins held at their mean through 50 ohm
vlo lo_mean 0 0.5
rloip lo_mean loip 50
rloin lo_mean loin 50
rloqp lo_mean loqp 50
rloqn lo_mean loqn 50
xtrim_i ti6 ti5 ti4 ti3 ti2 ti1 ti0 0 trim_drive high={vdd}
xtrim_q tq6 tq5 tq4 tq3 tq2 tq1 tq0 0 trim_drive high={vdd}
xload_i bbip bbin baseband_load
xload_q bbqp bbqn baseband_load

xdut vdd 0 rfin loip loin loqp loqn bbip bbin bbqp bbqn
+ ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0 rxfe

.control
set num_threads=1

* match over the band
ac lin 36 925meg 960meg
let s11 = db(2*v(rfin) - 1)
meas ac s11_db max s11 from=925meg to=960meg

* gain of the LNA and balun
let gain_lb = db((v(xdut.balun_p) - v(xdut.balun_n))/v(rfin))
meas ac gain_lb_db find gain_lb at=940meg

* noise figure against a noiseless 50 ohm source at 290 K
noise v(xdut.balun_p, xdut.balun_n) vrf lin 3 930meg 950meg
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_db = nf[1]
print nf_db
.endc
.end
