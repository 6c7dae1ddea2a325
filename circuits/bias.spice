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

* held-drop branch
* The mixer stack and its replicas sit on res_high_po, so they take V(NN)/R rather than the
* constant-gm current. V(NN) is the Vgs of XMref at 50 uA and stays within 0.77 to 0.80 V over
* the corners, because its threshold and its constant-gm overdrive move in opposite directions.
XMha HA NP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* same as XMpd: 50 uA into the level stack
XMhx HA HA HB VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* level shift, wide so its Vgs moves little with the current ratio
XMhr HB HB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* copy of XMref: HB sits at V(NN)
XMho HE HA HS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* same density as XMhx at 50 uA, so HS sits at V(HB)
XRho HS VSS VSS sky130_fd_pr__res_high_po w=1 l=44
* 14.7 kohm: 52 uA at tt

* held-drop diode
* HE must stay above HS, which a plain PMOS diode cannot give at 1.71 V, so the diode gate is
* taken one NMOS Vgs below its drain. XCh closes the diode at RF so the loop through the
* high-impedance HE node stays stable.
XMhe HE HG VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
XMhl HE HE HG VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level shift at 2.5 uA
XMhk HG NN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.38 ps=2.38
* 1/20 of XMref: 2.5 uA, small against the 52 uA that XMhe copies
XCh HE HG sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF

* held-drop sinks
XMhp HN HG VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* copy of XMhe
XMhn HN HN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=83.16 ps=83.16
* 40/1: Vdsat near 0.1 V so the sinks work with the boost gate near 0.25 V at 1.71 V

* constant-gm outputs, LNA and balun
XMlna IB_LNA NP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* same as XMpd: 50 uA
XMbal IB_BAL NP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* same as XMpd: 50 uA

* held-drop outputs, sourced
XMgmi IB_GMI HG VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6
* twice XMhe: 100 uA into the tail diode
XMgmq IB_GMQ HG VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6
XMloi IB_LOI HG VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* same as XMhe: 50 uA
XMloq IB_LOQ HG VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* held-drop outputs, sunk
XMci IB_CI HN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=83.16 ps=83.16
* same as XMhn: 50 uA into the boost diode
XMcq IB_CQ HN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=83.16 ps=83.16
XMdi IB_DI HN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1/5 of XMhn: 10 uA into the DAC unit diode
XMdq IB_DQ HN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates
Cwire_gate_n NN VSS 20f
Cwire_gate_p NP VSS 20f
Cwire_held_gate HG VSS 20f
Cwire_held_sink HN VSS 10f
.ends bias
