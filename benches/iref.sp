iref: 10 us supply ramp of the whole front-end
.include circuits/rxfe.spice
.include circuits/mixer_i.spice
.include circuits/mixer_q.spice
.include benches/stimulus.spice

vdd vdd 0 pwl(0 0 10u {vdd})

vrf rf_open 0 0
rrf rf_open rfin 50
cpad rfin 0 150f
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
save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmsense.msky130_fd_pr__pfet_01v8[id]
tran 10n 60u 0 20n
let reference = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let startup = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xmsense.msky130_fd_pr__pfet_01v8[id])
wrdata iref.txt reference startup
.endc
.end
