* Active balun: common-source half to OUTN, common-drain half to OUTP
.subckt balun VDD VSS IN OUTP OUTN IB

* input coupling
* 1.8 pF: about 30 times the follower gate load
XC1 GCD IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 2 x 1.8 pF: keeps the Miller-loaded CS gate within 0.4 dB of IN
XC2 GCS IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 GCS IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* common-source half
* 150 um, 1.66 mA: gm 24 mS, so 76 ohm of degeneration leaves a gain near 0.8
XM1 DCS GCS SCS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=43.5 pd=317.4 ps=317.4
* 76 ohm: degeneration for linearity, sets the CS gain with the load
XR1 SCS VSS VSS sky130_fd_pr__res_high_po w=10 l=1.04
* 122 ohm: CS gain equal to the follower gain at 940 MHz
XR2 VDD DCS VSS sky130_fd_pr__res_high_po w=10 l=2.46

* common-drain half
* 100 um, 1.32 mA: gm 18 mS for a follower gain of 0.82
XM2 VDD GCD SCD VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29.0 as=29.0 pd=211.6 ps=211.6
* 135 um: 27 times the replica, with its degeneration scaled alike
XM3 SCD NB SSK VSS sky130_fd_pr__nfet_01v8 w=135 l=0.15 nf=27 ad=39.15 as=39.15 pd=285.7 ps=285.7
* 83 ohm: replica resistor over 27
XR3 SSK VSS VSS sky130_fd_pr__res_high_po w=10 l=1.26

* dummy
* 150 um, off: copy of XM1 on the follower output
* Its junction adds to the follower the lag that the load resistor and the
* output load give the CS half, which brings the outputs within 5 degrees of 180.
XM4 SCD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=43.5 pd=317.4 ps=317.4

* output coupling
* 2 x 1.15 pF per side: 0.55 dB loss into the two transconductor gates,
* high-pass near 24 MHz with their 4.5 kohm gate bias resistors
XC4 OUTN DCS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC5 OUTN DCS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC6 OUTP SCD sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC7 OUTP SCD sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* bias replica
* 5 um: one finger of XM1, 1/30 of its current
XM5 IB IB SB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* 2.1 kohm: 30 times the CS degeneration
XR4 SB VSS VSS sky130_fd_pr__res_high_po w=1 l=5.4
* 3.6 kohm and 0.8 pF: keep the CS gate signal off the sink gate
XR5 IB NB VSS sky130_fd_pr__res_high_po w=1 l=10
XC8 NB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate bias
* 17 kohm: corner near 5 MHz with the input coupling, noise well under the source
XR6 GCS NB VSS sky130_fd_pr__res_high_po w=1 l=50
XR7 GCD VDD VSS sky130_fd_pr__res_high_po w=1 l=50

* wire estimates, outputs run to both mixers
Cwire_gate_cs GCS VSS 10f
Cwire_gate_cd GCD VSS 10f
Cwire_drain_cs DCS VSS 15f
Cwire_source_cd SCD VSS 15f
Cwire_outp OUTP VSS 40f
Cwire_outn OUTN VSS 40f
.ends
