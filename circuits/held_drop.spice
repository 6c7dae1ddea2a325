* held-drop current: V(NN) of the beta multiplier over res_high_po, for the mixer stack
.subckt held_drop VDD VSS NP NN HG HK IB_GMI IB_GMQ IB_LOI IB_LOQ IB_CI IB_CQ IB_DI IB_DQ

* held-drop branch
* The mixer stack and its replicas sit on res_high_po, so they take V(NN)/R rather than the
* constant-gm current. V(NN) is the Vgs of XMref at 50 uA. It stays within 0.77 to 0.80 V where
* slow devices meet high R and fast devices low R, because its threshold and its constant-gm
* overdrive then move in opposite directions. With the passives crossed both move together, and
* V(NN) spans 0.73 V (fast, 85 C, high R) to 0.81 V (slow, -40 C, low R).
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
* high-impedance HE node stays stable. The diode gate is the HK pin, tied to HG by the parent, so
* a testbench can open the loop there.
XMhe HE HK VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
XMhl HE HE HG VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level shift at 2.5 uA
XMhk HG NN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.38 ps=2.38
* 1/20 of XMref: 2.5 uA, small against the 52 uA that XMhe copies
XCh HE HG sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* 2 pF: 48 degrees of phase margin with 1 pF at fast and hot, 53 with 2 pF

* held-drop sinks
XMhp HN HG VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* copy of XMhe
XMhn HN HN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=83.16 ps=83.16
* 40/1: Vdsat near 0.1 V so the sinks work with the boost gate near 0.25 V at 1.71 V

* held-drop outputs, sourced
XMgmi IB_GMI HG VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6
* twice XMhe: 100 uA into the tail diode
XMgmq IB_GMQ HG VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6
XMloi IB_LOI HG VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* same as XMhe: 50 uA
XMloq IB_LOQ HG VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* held-drop outputs, sunk
XMci IB_CI HN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=166.32 ps=166.32
* twice XMhn: 100 uA into the two boost diodes
XMcq IB_CQ HN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=166.32 ps=166.32
XMdi IB_DI HN VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=1 nf=4 ad=10.44 as=10.44 pd=75.16 ps=75.16
* 0.9 of XMhn: 45 uA into the 45 units of the DAC diode
XMdq IB_DQ HN VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=1 nf=4 ad=10.44 as=10.44 pd=75.16 ps=75.16

* wire estimates
Cwire_held_gate HG VSS 20f
Cwire_held_sink HN VSS 10f
.ends held_drop
