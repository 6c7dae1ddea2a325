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
* Currents are read in the mixer loads and the baseband loads, because the drawn I core is
* extracted flat. With the LO at DC the switch currents do not move with code, so the loads
* carry the DAC's moves.
save v(code) v(bbip) v(bbin) v(bbqp) v(bbqn)
+ @r.xdut.xmixer_i.xload.xrlp.rbody[i] @r.xdut.xmixer_i.xload.xrln.rbody[i]
+ @r.xdut.xmixer_q.xload.xrlp.rbody[i] @r.xdut.xmixer_q.xload.xrln.rbody[i]
+ @r.xload_i.r1[i] @r.xload_q.r1[i]
dc vcode -64 63 1
let to_p_i = @r.xdut.xmixer_i.xload.xrlp.rbody[i]
let to_n_i = @r.xdut.xmixer_i.xload.xrln.rbody[i]
let to_p_q = @r.xdut.xmixer_q.xload.xrlp.rbody[i]
let to_n_q = @r.xdut.xmixer_q.xload.xrln.rbody[i]
let across_i = @r.xload_i.r1[i]
let across_q = @r.xload_q.r1[i]
let out_i = v(bbip) - v(bbin)
let out_q = v(bbqp) - v(bbqn)
wrdata dac.txt to_p_i to_n_i to_p_q to_n_q across_i across_q out_i out_q
.endc
.end
