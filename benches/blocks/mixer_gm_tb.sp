mixer_gm block bench
vdd VDD 0 {vdd}

* AC-coupled copy: operating point, gm, input capacitance
ib1 VDD IB1 100u
vdp1 DP1 0 0.7
vdn1 DN1 0 0.7
vin IN 0 0 ac 1
ep SRCP 0 IN 0 0.5
en SRCN 0 IN 0 -0.5
vip SRCP SP1 0
vin2 SRCN SN1 0
cp SP1 INP1 100p
cn SN1 INN1 100p
vsup VDD VDD1 0
xdut VDD1 0 INP1 INN1 DP1 DN1 IB1 mixer_gm

* DC-driven copy: third-order sweep and drain headroom
ib2 VDD IB2 100u
vdp2 DP2 0 0.7
vdn2 DN2 DP2 0
vcm CM 0 1.0
vdiff DIFF 0 0
e2p INP2 CM DIFF 0 0.5
e2n INN2 CM DIFF 0 -0.5
xlin VDD 0 INP2 INN2 DP2 DN2 IB2 mixer_gm

.control
set num_threads=1
op
let vgate = v(inp1)
let vib = v(ib1)
let idp_ma = -i(vdp1)*1000
let idn_ma = -i(vdn1)*1000
let ivdd_ma = i(vsup)*1000
echo "gate_dc_v = $&vgate"
echo "ib_pin_v = $&vib"
echo "idp_ma = $&idp_ma"
echo "idn_ma = $&idn_ma"
echo "vdd_current_ma = $&ivdd_ma"
print v(xdut.sp) v(xdut.rs) v(xdut.nb)
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gm]

* transconductance and gate capacitance at 940 MHz
alter vcm dc = $&vgate
ac lin 1 940e6 940e6
let gm = abs(i(vdp1) - i(vdn1)) / abs(v(inp1) - v(inn1))
let gm_ms = gm*1000
echo "gm_ms = $&gm_ms"
let yg = i(vip) / v(inp1)
let cin_ff = imag(yg) / (2*pi*940e6) * 1e15
echo "cin_gate_ff = $&cin_ff"

* third-order estimate from a differential DC sweep, steps of 0.05 V
dc vdiff -0.2 0.2 0.01
let idiff = 2*i(vdn2) - i(vdp2)
let a1 = ((8*idiff[30] - idiff[40]) - (8*idiff[10] - idiff[0])) / (2*6*0.1)
let a3 = ((idiff[40] - 2*idiff[30]) - (idiff[0] - 2*idiff[10])) / (2*6*0.001)
let iip3_v = sqrt(4/3*abs(a1/a3))
let gm_dc_ms = a1*1000
let iip3_dbv = 20*log10(iip3_v)
echo "gm_dc_ms = $&gm_dc_ms"
echo "iip3_v = $&iip3_v"
echo "iip3_dbv = $&iip3_dbv"

* drain headroom, both drains swept together
save @m.xlin.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xlin.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xlin.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xlin.xm3.msky130_fd_pr__nfet_01v8[vdsat] dp2 i(vdp2)
alter vdiff dc = 0
dc vdp2 0.3 0.8 0.005
let margin = @m.xlin.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xlin.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = @m.xlin.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xlin.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let idrain = -500*i(vdp2)
meas dc drain_min_v find v(dp2) when margin=0 rise=1
meas dc margin_055_v find margin at=0.55
meas dc tail_margin_v find tail_margin at=0.55
meas dc idrain_055_ma find idrain at=0.55
.endc
.end
