dac: DC sweep of both trim DACs over all 128 codes, baseband loads in place
.include circuits/rxfe.spice
.include circuits/mixer_i.spice
.include circuits/mixer_q.spice
.include benches/stimulus.spice

vdd vdd 0 {vdd}
vrf rf_open 0 0
rrf rf_open rfin 50
cpad rfin 0 150f
vlo lo_mean 0 0.5
rloip lo_mean loip 50
rloin lo_mean loin 50
rloqp lo_mean loqp 50
rloqn lo_mean loqn 50
xload_i bbip bbin baseband_load
xload_q bbqp bbqn baseband_load

* swept code, -64 to 63, on both trim words through 1 kohm
vcode code 0 0
bword word 0 v = v(code) < -0.5 ? v(code) + 128 : v(code)
b6 o6 0 v = {vdd}*(floor(v(word)/64 + 1e-6) - 2*floor(v(word)/128 + 1e-6))
b5 o5 0 v = {vdd}*(floor(v(word)/32 + 1e-6) - 2*floor(v(word)/64 + 1e-6))
b4 o4 0 v = {vdd}*(floor(v(word)/16 + 1e-6) - 2*floor(v(word)/32 + 1e-6))
b3 o3 0 v = {vdd}*(floor(v(word)/8 + 1e-6) - 2*floor(v(word)/16 + 1e-6))
b2 o2 0 v = {vdd}*(floor(v(word)/4 + 1e-6) - 2*floor(v(word)/8 + 1e-6))
b1 o1 0 v = {vdd}*(floor(v(word)/2 + 1e-6) - 2*floor(v(word)/4 + 1e-6))
b0 o0 0 v = {vdd}*(floor(v(word) + 1e-6) - 2*floor(v(word)/2 + 1e-6))
rti6 o6 ti6 1k
rti5 o5 ti5 1k
rti4 o4 ti4 1k
rti3 o3 ti3 1k
rti2 o2 ti2 1k
rti1 o1 ti1 1k
rti0 o0 ti0 1k
rtq6 o6 tq6 1k
rtq5 o5 tq5 1k
rtq4 o4 tq4 1k
rtq3 o3 tq3 1k
rtq2 o2 tq2 1k
rtq1 o1 tq1 1k
rtq0 o0 tq0 1k

xdut vdd 0 rfin loip loin loqp loqn bbip bbin bbqp bbqn
+ ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0 rxfe

.control
set num_threads=1
save v(code) v(bbip) v(bbin) v(bbqp) v(bbqn)
+ @m.xdut.xmixer_i.xcore.xcore.xmsp0.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsp3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsp4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsp5.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsp6.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsn0.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsn1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsn2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsn3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsn4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsn5.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsn6.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_i.xcore.xcore.xmsf.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsp0.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsp3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsp4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsp5.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsp6.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsn0.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsn1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsn2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsn3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsn4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsn5.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsn6.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer_q.xcore.xcore.xmsf.msky130_fd_pr__pfet_01v8[id]
dc vcode -64 63 1
let to_p_i = -(@m.xdut.xmixer_i.xcore.xcore.xmsp0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsp1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsp2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsp3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsp4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsp5.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsp6.msky130_fd_pr__pfet_01v8[id])
let to_n_i = -(@m.xdut.xmixer_i.xcore.xcore.xmsn0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsn1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsn2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsn3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsn4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsn5.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsn6.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_i.xcore.xcore.xmsf.msky130_fd_pr__pfet_01v8[id])
let to_p_q = -(@m.xdut.xmixer_q.xcore.xcore.xmsp0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsp1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsp2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsp3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsp4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsp5.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsp6.msky130_fd_pr__pfet_01v8[id])
let to_n_q = -(@m.xdut.xmixer_q.xcore.xcore.xmsn0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsn1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsn2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsn3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsn4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsn5.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsn6.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmixer_q.xcore.xcore.xmsf.msky130_fd_pr__pfet_01v8[id])
let out_i = v(bbip) - v(bbin)
let out_q = v(bbqp) - v(bbqn)
wrdata dac.txt to_p_i to_n_i to_p_q to_n_q out_i out_q
.endc
.end
