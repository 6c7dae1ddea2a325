* LO coupling and switch gate bias

.subckt lo_bias VDD VSS LOPIN LONIN LOP LON IB

* LO coupling
XCP LOPIN LOP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: about 8 x the gate load of two switches
XCN LONIN LON sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRP CM LOP VSS sky130_fd_pr__res_high_po w=1 l=8 $ 3 kohm: 3.5 ns with the coupling capacitor
XRN CM LON VSS sky130_fd_pr__res_high_po w=1 l=8

* current mirror
XM0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the pin near 0.75 V
XM1 PD IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA
XMP0 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP1 CM PD VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 100 uA into the replica stack, low CM source resistance

* replica stack
* The tail and transconductor are stood in for by a resistor: its I*R holds over corners since
* the reference tracks 1/R, while a diode in its place would add a second threshold shift.
XMR CM CM X VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ half a switch at 100 uA, near the density of a switch at the crossing
XRX X VSS VSS sky130_fd_pr__res_high_po w=1 l=17.3 $ 5.8 kohm: 0.57 V, the gm drain floor
XCD CM VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF: holds CM against LO edge kick
.ends lo_bias
