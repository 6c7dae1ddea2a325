mixer_core_dac: DC sweep of the I core's trim DAC over all 128 codes, core alone

* The DAC's total is taken from the baseband load currents, with the units on and then off.
* Whatever of that total moves with the code moves the output common mode.

vdd vdd 0 {vdd}

* held-drop reference: V(NN) over the same res_high_po as in held_drop, so the sinks below scale
* with the corner's resistors as they do in the front-end
vheld held 0 0.77
xrheld held heldsense 0 sky130_fd_pr__res_high_po w=1 l=44
vheldsense heldsense 0 0

* bias sinks in the held-drop block's ratios at tt, each with a mirror's output resistance
fib ib 0 vheldsense 2.088
rib ib 0 1meg
.param ibd_ratio=0.936
fibd ibd 0 vheldsense {ibd_ratio}
ribd ibd 0 1meg

* transconductor drains: the two tails of 1.09 mA at tt
fdp dp 0 vheldsense 20.9
rdp dp 0 1meg
fdn dn 0 vheldsense 20.9
rdn dn 0 1meg

* switch gates at their bias through the LO coupling resistors
vlo lo 0 1.42
rlop lo lop 3k
rlon lo lon 3k

* baseband loads as in mixer_load, each with an ammeter
vmp vdd loadp 0
vmn vdd loadn 0
xrlp loadp bbp vdd sky130_fd_pr__res_high_po w=2 l=7.7
xrln loadn bbn vdd sky130_fd_pr__res_high_po w=2 l=7.7

* swept code, -64 to 63, on the trim word through 1 kohm
vcode code 0 0
bword word 0 v = v(code) < -0.5 ? v(code) + 128 : v(code)
b6 o6 0 v = {vdd}*(floor(v(word)/64 + 1e-6) - 2*floor(v(word)/128 + 1e-6))
b5 o5 0 v = {vdd}*(floor(v(word)/32 + 1e-6) - 2*floor(v(word)/64 + 1e-6))
b4 o4 0 v = {vdd}*(floor(v(word)/16 + 1e-6) - 2*floor(v(word)/32 + 1e-6))
b3 o3 0 v = {vdd}*(floor(v(word)/8 + 1e-6) - 2*floor(v(word)/16 + 1e-6))
b2 o2 0 v = {vdd}*(floor(v(word)/4 + 1e-6) - 2*floor(v(word)/8 + 1e-6))
b1 o1 0 v = {vdd}*(floor(v(word)/2 + 1e-6) - 2*floor(v(word)/4 + 1e-6))
b0 o0 0 v = {vdd}*(floor(v(word) + 1e-6) - 2*floor(v(word)/2 + 1e-6))
rt6 o6 t6 1k
rt5 o5 t5 1k
rt4 o4 t4 1k
rt3 o3 t3 1k
rt2 o2 t2 1k
rt1 o1 t1 1k
rt0 o0 t0 1k

xdut vdd 0 dp dn lop lon bbp bbn ib ibd t6 t5 t4 t3 t2 t1 t0 mixer_core_i

.control
set num_threads=1
save v(code) v(bbp) v(bbn) i(vmp) i(vmn)
dc vcode -64 63 1
let loads_on = i(vmp) + i(vmn)
let difference = i(vmn) - i(vmp)
alter fibd gain = 0
dc vcode -64 63 1
let loads_off = i(vmp) + i(vmn)
let dac = loads_off - dc1.loads_on
let dac_total_ua = 1e6 * mean(dac)
let dac_total_spread_ua = 1e6 * (vecmax(dc1.loads_on) - vecmin(dc1.loads_on))
let dac_total_spread_pct = 100 * (vecmax(dc1.loads_on) - vecmin(dc1.loads_on)) / mean(dac)
let dac_step_ua = 1e6 * (dc1.difference[127] - dc1.difference[0]) / 127
let bb_common_v = (dc1.v(bbp)[64] + dc1.v(bbn)[64]) / 2
print dac_total_ua dac_total_spread_ua dac_total_spread_pct dac_step_ua bb_common_v
.endc
.end
