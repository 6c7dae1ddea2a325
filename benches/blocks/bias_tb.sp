* bias reference: start-up on a supply ramp and output currents
.param vdd=1.8

vdd VDD 0 pwl(0 0 10u {vdd})
xdut VDD 0 LNA BAL GMI GMQ LOI LOQ CI CQ DI DQ bias

* sourced outputs into nmos diodes
vmlna LNA LNAD 0
XDlna LNAD LNAD 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmbal BAL BALD 0
XDbal BALD BALD 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmgmi GMI GMID 0
XDgmi GMID GMID 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmgmq GMQ GMQD 0
XDgmq GMQD GMQD 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmloi LOI LOID 0
XDloi LOID LOID 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmloq LOQ LOQD 0
XDloq LOQD LOQD 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sunk outputs from pmos diodes
vmci CID CI 0
XDci CID CID VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
vmcq CQD CQ 0
XDcq CQD CQD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
vmdi DID DI 0
XDdi DID DID VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmdq DQD DQ 0
XDdq DQD DQD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save @m.xdut.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmstart.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmsense.msky130_fd_pr__pfet_01v8[id]
.save i(vmlna) i(vmbal) i(vmgmi) i(vmgmq) i(vmloi) i(vmloq) i(vmci) i(vmcq) i(vmdi) i(vmdq) i(vdd)
.save v(LNA) v(CI)

.control
set num_threads=1
tran 0.1u 60u 0 0.2u

* reference and start-up at the end
let iref = @m.xdut.xmref.msky130_fd_pr__nfet_01v8[id]
let istart = abs(@m.xdut.xmstart.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmsense.msky130_fd_pr__pfet_01v8[id])
let n = length(time) - 1
let iref_ua = iref[n] * 1e6
let startup_ua = istart[n] * 1e6

* settling within 1 %, run length if the reference is dead or the start-up stuck
let outside = abs(iref - iref[n]) gt 0.01 * abs(iref[n])
let settle_us = vecmax(time * outside) * 1e6
if (startup_ua gt 0.01 * iref_ua) or (iref_ua lt 20) or (iref_ua gt 125)
  let settle_us = time[n] * 1e6
end

* output currents
let lna_ua = i(vmlna)[n] * 1e6
let bal_ua = i(vmbal)[n] * 1e6
let gmi_ua = i(vmgmi)[n] * 1e6
let gmq_ua = i(vmgmq)[n] * 1e6
let loi_ua = i(vmloi)[n] * 1e6
let loq_ua = i(vmloq)[n] * 1e6
let ci_ua = i(vmci)[n] * 1e6
let cq_ua = i(vmcq)[n] * 1e6
let di_ua = i(vmdi)[n] * 1e6
let dq_ua = i(vmdq)[n] * 1e6
let supply_ua = -i(vdd)[n] * 1e6
let lna_pin_v = v(LNA)[n]
let ci_pin_v = v(CI)[n]
print settle_us iref_ua startup_ua lna_ua bal_ua gmi_ua gmq_ua loi_ua loq_ua ci_ua cq_ua di_ua dq_ua supply_ua lna_pin_v ci_pin_v
.endc
.end
