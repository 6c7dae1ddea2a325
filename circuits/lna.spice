* inductively degenerated cascode lna with damped LC load
* coils at the top level (cell coil): Lg GIN-G 18.3 nH, Ls S-VSS 1.5 nH, Ld VDD-D 10 nH
.subckt lna VDD VSS RFIN GIN G S D IB

* input pair
XM1 X G S VSS sky130_fd_pr__nfet_01v8 w=1500 l=0.15 nf=250 ad=435 as=435 pd=3145 ps=3145
* 1500 um: 1 pF of gate resonates with an Lg near 18 nH, whose loss stays near 0.8 dB
XM2 D VDD X VSS sky130_fd_pr__nfet_01v8 w=750 l=0.15 nf=125 ad=217.5 as=217.5 pd=1572.5 ps=1572.5
* 750 um: half of XM1, low capacitance at D; the gate on VDD needs no bias node to decouple and gives XM1 0.97 V

* gate bias
XMbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=17.7 l=0.15 nf=3 ad=5.13 as=5.13 pd=37.14 ps=37.14
* 3 fingers near those of XM1: 50 uA gives 5.0 mA with the drain-induced lowering in XM1
XRbias IB G VSS sky130_fd_pr__res_high_po w=1 l=60
* 20 kohm: noise at the gate stays under 0.05 dB

* input blocking, about ten times the gate capacitance
XCblk1 GIN RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCblk2 GIN RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCblk3 GIN RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCblk4 GIN RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCblk5 GIN RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCblk6 GIN RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 6 x 1.8 pF: 11 pF, 16 ohm of the series reactance

* load tank with Ld
XRdamp D VDD VSS sky130_fd_pr__res_high_po w=12 l=1
* 12/1: 62 ohm, sets the gain near 16 dB and flattens the band
XCtank1 D VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=20
XCtank2 D VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=20
* 2 x 1.2 pF: resonates Ld with the balun input and XM2 at 940 MHz

* wire estimates
Cwire_gate G VSS 20f
Cwire_source S VSS 20f
Cwire_cascode X VSS 15f
Cwire_drain D VSS 30f
.ends lna
