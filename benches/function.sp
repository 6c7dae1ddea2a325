function: one tone at LO+30 MHz, trim code 0
.include circuits/rxfe.spice
.include circuits/mixer_i.spice
.include circuits/mixer_q.spice
.include benches/stimulus.spice
.param lo_period={1/940e6}

vdd vdd 0 {vdd}

* -40 dBm available at 970 MHz, 50 ohm, pad capacitance
vrf rf_open 0 dc 0 sin(0 6.3246m 970meg)
rrf rf_open rfin 50
cpad rfin 0 150f

xlo_i loip loin 0 lo_drive
xlo_q loqp loqn 0 lo_drive delay={lo_period/4}
xtrim_i ti6 ti5 ti4 ti3 ti2 ti1 ti0 0 trim_drive high={vdd}
xtrim_q tq6 tq5 tq4 tq3 tq2 tq1 tq0 0 trim_drive high={vdd}
xload_i bbip bbin baseband_load
xload_q bbqp bbqn baseband_load

xdut vdd 0 rfin loip loin loqp loqn bbip bbin bbqp bbqn
+ ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0 rxfe

.control
set num_threads=1
save v(rfin) v(bbip) v(bbin) v(bbqp) v(bbqn) i(vdd)
tran 10p 170n 40n 10p
linearize v(rfin) v(bbip) v(bbin) v(bbqp) v(bbqn) i(vdd)
wrdata function.txt v(rfin) v(bbip) v(bbin) v(bbqp) v(bbqn) i(vdd)
.endc
.end
