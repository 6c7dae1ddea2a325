* beta multiplier reference with self-releasing start-up and mirror outputs
.subckt bias VDD VSS IB_LNA IB_BAL IB_GMI IB_GMQ IB_LOI IB_LOQ IB_CI IB_CQ IB_DI IB_DQ

* core
XMref NN NN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* 16/2: gate near 0.77 V leaves XMdeg in saturation at 1.71 V
XMdeg NP NN NR VSS sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
* 4x XMref: sets the gm of XMref to track 1/R
XR1 NR VSS VSS sky130_fd_pr__res_high_po w=1 l=4.55
* 1.86 kohm: 50 uA at tt
XMpn NN NP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* 100/2: Vsg near 1.19 V at 50 uA
XMpd NP NP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* same as XMpn

* start-up
XMsense NS NN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/20: weak pull-up, nearly off once NN is up
XMpull NS NN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1: overpowers XMsense once the core runs
XMstart NP NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1: pulls NP down while NN is low

* constant-gm outputs, LNA and balun
XMlna IB_LNA NP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* same as XMpd: 50 uA
XMbal IB_BAL NP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* same as XMpd: 50 uA

* held-drop branch and its outputs
xheld VDD VSS NP NN HG HG IB_GMI IB_GMQ IB_LOI IB_LOQ IB_CI IB_CQ IB_DI IB_DQ held_drop

* wire estimates
Cwire_gate_n NN VSS 20f
Cwire_gate_p NP VSS 20f
.ends bias

