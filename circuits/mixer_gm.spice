* Mixer transconductor with split tails and source-to-source degeneration
.subckt mixer_gm VDD VSS INP INN DP DN IB

* input pair
* 100 um, 1 mA: gm 14 mS at 0.09 V Vdsat, so the degeneration dominates
XM1 DP INP SP VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=216 ps=216
XM2 DN INN SN VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=216 ps=216

* degeneration
* 250 ohm: differential gm near 4.6 mS, loop gain near 1.8 keeps IIP3 above 1.5 V
XR1 SP SN VSS sky130_fd_pr__res_high_po w=4 l=1.8

* split tails
* 110 um: 22 times the mirror diode for 1.0 mA at the low tail Vds
XM3 SP IB VSS VSS sky130_fd_pr__nfet_01v8 w=110 l=0.5 nf=22 ad=31.9 as=31.9 pd=238 ps=238
XM4 SN IB VSS VSS sky130_fd_pr__nfet_01v8 w=110 l=0.5 nf=22 ad=31.9 as=31.9 pd=238 ps=238

* tail mirror
* 5 um: one finger of the tail
XM5 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* gate bias replica
* The replica sits above the IB pin range, so a 50 uA copy is turned up
* through a PMOS pair rather than taken from the pin node.
* 5 um: 1:1 copy of the mirror diode
XM6 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* 4 um, l 1: 1:1 PMOS mirror
XM7 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XM8 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* 5 um: one finger of the input device at the same current density
XM9 NB NB RS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* 8.3 kohm: puts the replica source, and so SP and SN, near 0.33 V for the tail Vds
XR2 RS VSS VSS sky130_fd_pr__res_high_po w=1 l=24

* gate bias
* 4.5 kohm: with the balun's 2.3 pF coupling and two transconductors on each
* output the high-pass corner is near 24 MHz
XR3 INP NB VSS sky130_fd_pr__res_high_po w=1 l=12.6
XR4 INN NB VSS sky130_fd_pr__res_high_po w=1 l=12.6
.ends
