oplist: Vds - Vdsat of the mixer devices at the LO crossing and peak with the tones on, LNA operating point
.include circuits/rxfe.spice
.include circuits/mixer_i.spice
.include circuits/mixer_q.spice
.include benches/stimulus.spice
.param lo_period={1/940e6}

* two tones at LO+30 and LO+40 MHz, -40 dBm available each
* Their phases line up at tone_peak. Started in phase, they would cancel at 50 ns, in the middle of
* the recorded window. The window runs from 30 to 70 ns, so it holds the deepest swing of each
* output, whichever of the two an offset makes the lower.
.param tone_amplitude={sqrt(0.4*pwr(10, -40/10))}
.param tone_peak=50n

vdd vdd 0 {vdd}
vrf0 rf_open rf_series dc 0 sin(0 {tone_amplitude} 970e6 0 0 {-360*970e6*tone_peak})
vrf1 rf_series 0 dc 0 sin(0 {tone_amplitude} 980e6 0 0 {-360*980e6*tone_peak})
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

* LNA operating point
op
let lna_id_ma = 1e3*@m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
let lna_m1_margin_v = @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let lna_m2_margin_v = @m.xdut.xlna.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlna.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let lna_gate_v = v(xdut.lna_gate)
let lna_out_v = v(xdut.lna_out)
echo "lna_id_ma = $&lna_id_ma"
echo "lna_m1_margin_v = $&lna_m1_margin_v"
echo "lna_m2_margin_v = $&lna_m2_margin_v"
echo "lna_gate_v = $&lna_gate_v"
echo "lna_out_v = $&lna_out_v"
let iref_ua = 1e6*@m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let gm_gate_v = v(xdut.balun_p)
let lo_gate_cm_v = v(xdut.xmixer_q.gate_p)
let nn_v = v(xdut.xbias.nn)
echo "iref_ua = $&iref_ua"
echo "nn_v = $&nn_v"
echo "gm_gate_v = $&gm_gate_v"
echo "lo_gate_cm_v = $&lo_gate_cm_v"

* mixer devices over LO cycles with the tones on, Q mixer, whose core stays schematic
save v(vdd) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.xmixer_q.gate_p) v(xdut.xmixer_q.gate_n)
+ @m.xdut.xmixer_q.xcore.xcore.xmq1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmixer_q.xcore.xcore.xmq1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmixer_q.xcore.xcore.xmq2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmixer_q.xcore.xcore.xmq2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmixer_q.xcore.xcore.xmq3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmixer_q.xcore.xcore.xmq3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmixer_q.xcore.xcore.xmq4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmixer_q.xcore.xcore.xmq4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmixer_q.xcore.xcore.xmbp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer_q.xcore.xcore.xmbp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmixer_q.xcore.xcore.xmbn.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer_q.xcore.xcore.xmbn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmixer_q.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmixer_q.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmixer_q.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmixer_q.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmixer_q.xgm.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmixer_q.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmixer_q.xgm.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmixer_q.xgm.xm4.msky130_fd_pr__nfet_01v8[vdsat]
tran 10p 70n 30n 10p
let q1 = @m.xdut.xmixer_q.xcore.xcore.xmq1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmixer_q.xcore.xcore.xmq1.msky130_fd_pr__nfet_01v8[vdsat]
let q2 = @m.xdut.xmixer_q.xcore.xcore.xmq2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmixer_q.xcore.xcore.xmq2.msky130_fd_pr__nfet_01v8[vdsat]
let q3 = @m.xdut.xmixer_q.xcore.xcore.xmq3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmixer_q.xcore.xcore.xmq3.msky130_fd_pr__nfet_01v8[vdsat]
let q4 = @m.xdut.xmixer_q.xcore.xcore.xmq4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmixer_q.xcore.xcore.xmq4.msky130_fd_pr__nfet_01v8[vdsat]
let boost_p = abs(@m.xdut.xmixer_q.xcore.xcore.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmixer_q.xcore.xcore.xmbp.msky130_fd_pr__pfet_01v8[vdsat])
let boost_n = abs(@m.xdut.xmixer_q.xcore.xcore.xmbn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmixer_q.xcore.xcore.xmbn.msky130_fd_pr__pfet_01v8[vdsat])
let gm_p = @m.xdut.xmixer_q.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmixer_q.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let gm_n = @m.xdut.xmixer_q.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmixer_q.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let tail_p = @m.xdut.xmixer_q.xgm.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmixer_q.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_n = @m.xdut.xmixer_q.xgm.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmixer_q.xgm.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let gate_difference = v(xdut.xmixer_q.gate_p) - v(xdut.xmixer_q.gate_n)
let drop_ip = v(vdd) - v(bbip)
let drop_in = v(vdd) - v(bbin)
let drop_qp = v(vdd) - v(bbqp)
let drop_qn = v(vdd) - v(bbqn)
linearize gate_difference drop_ip drop_in drop_qp drop_qn q1 q2 q3 q4 boost_p boost_n gm_p gm_n tail_p tail_n
wrdata oplist.txt gate_difference drop_ip drop_in drop_qp drop_qn q1 q2 q3 q4 boost_p boost_n gm_p gm_n tail_p tail_n
.endc
.end
