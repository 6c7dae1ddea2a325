* Mixer transconductor with split tails and source-to-source degeneration
.subckt mixer_gm VDD VSS INP INN DP DN IB

* input pair
* 100 um, 1 mA: gm 14 mS at 0.09 V Vdsat, so the degeneration dominates
XM1 DP INP SP VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=216 ps=216
XM2 DN INN SN VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=216 ps=216

* degeneration
* 176 ohm: gain margin at every corner at the picked codes, where the baseband offset costs up to 0.7 dB
XR1 SP SN VSS sky130_fd_pr__res_high_po w=4 l=0.9

* split tails
* 350/1: ten times the mirror diode for 1.0 mA, Vdsat near 0.14 V under the 0.33 V tail Vds
XM3 SP IB VSS VSS sky130_fd_pr__nfet_01v8 w=350 l=1 nf=35 ad=101.5 as=101.5 pd=721 ps=721
XM4 SN IB VSS VSS sky130_fd_pr__nfet_01v8 w=350 l=1 nf=35 ad=101.5 as=101.5 pd=721 ps=721

* tail mirror
* 35/1 at 100 uA: enough area that one sigma moves the tail by about 1 %
XM5 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=35 l=1 nf=4 ad=10.15 as=10.15 pd=74.6 ps=74.6

* gate bias replica
* The replica sits above the IB pin range, so a 50 uA copy is turned up
* through a PMOS pair rather than taken from the pin node.
* half the mirror diode: 50 uA
XM6 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=1 nf=2 ad=5.075 as=5.075 pd=37.3 ps=37.3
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
