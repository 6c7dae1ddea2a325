* mixer core: switching quad, current boost, signed steering trim DAC

.subckt mixer_core VDD VSS DP DN LOP LON BBP BBN IB IBD T6 T5 T4 T3 T2 T1 T0

* switching quad
XMQ1 BBP LOP DP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 20 um: Vgs near 0.85 V at 0.2 mA keeps the gm drain up at the crossing
XMQ2 BBN LON DP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMQ3 BBN LOP DN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMQ4 BBP LON DN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* current boost
* Each side is 14 copies of the diode and its resistor, so the ratio holds by construction.
* The units are kept narrow because their drain junction and overlap load the transconductor
* drains, where the RF current splits between the switches and that capacitance.
* The diode is two copies at 100 uA, so the IB node settles in about 20 ns after the LO starts.
XMBD0 IB IB SBD0 VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=4 ad=8.7 as=8.7 pd=63.16 ps=63.16 $ 30/1: long for matching, narrow for the drain capacitance
XMBD1 IB IB SBD1 VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=4 ad=8.7 as=8.7 pd=63.16 ps=63.16
XRBD0 VDD SBD0 VSS sky130_fd_pr__res_high_po w=1 l=9 $ 3.0 kohm: 0.15 V at 50 uA, which keeps the IB pin near 0.2 V at ss, -40 C, 1.71 V
XRBD1 VDD SBD1 VSS sky130_fd_pr__res_high_po w=1 l=9
XMBP DP IB SBP VDD sky130_fd_pr__pfet_01v8 w=420 l=1 nf=56 ad=121.8 as=121.8 pd=885.6 ps=885.6 $ 14 diode copies: 0.7 mA
XMBN DN IB SBN VDD sky130_fd_pr__pfet_01v8 w=420 l=1 nf=56 ad=121.8 as=121.8 pd=885.6 ps=885.6
XRBP0 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP1 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP2 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP3 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP4 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP5 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP6 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP7 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP8 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP9 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP10 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP11 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP12 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBP13 VDD SBP VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN0 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN1 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN2 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN3 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN4 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN5 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN6 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN7 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN8 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN9 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN10 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN11 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN12 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9
XRBN13 VDD SBN VSS sky130_fd_pr__res_high_po w=1 l=9

* trim code inverters
XMIP0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP0 TD0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN0 TD0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP1 TD1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN1 TD1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2 TD2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN2 TD2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP3 TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP3 TD3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN3 TD3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP4 TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP4 TD4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN4 TD4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP5 TB5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN5 TB5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP5 TD5 TB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN5 TD5 TB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP6 TB6 T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN6 TB6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP6 TD6 TB6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN6 TD6 TB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering pairs
* The MSB pin is inverted to get offset binary, so bit 6 takes its gate drives swapped.
XMSP0 G0 TB0 BBP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um a unit: equal drop in every group
XMSN0 G0 TD0 BBN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP1 G1 TB1 BBP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN1 G1 TD1 BBN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2 G2 TB2 BBP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN2 G2 TD2 BBN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP3 G3 TB3 BBP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN3 G3 TD3 BBN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP4 G4 TB4 BBP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN4 G4 TD4 BBN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP5 G5 TB5 BBP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSN5 G5 TD5 BBN VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSP6 G6 TD6 BBP VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMSN6 G6 TB6 BBN VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMSF GF VSS BBN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ held on, matches the group switches

* bias decoupling
XCF0 IB VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, holds Vsg of the boost sources
XCF1 IB VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 IBD VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds Vsg of the units

* unit diode
* 45 units at 45 uA: with five, the 10 pF of unit gates settled with a time constant near 110 ns
* after the LO starts, which the two-tone window saw as a moving trim step.
XMUB0 IBD IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ 1 uA a unit, about 0.7 uV of IM2 a code at tt
XMUB1 IBD IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMUB2 IBD IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMUB3 IBD IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMUB4 IBD IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMUB5 IBD IBD VDD VDD sky130_fd_pr__pfet_01v8 w=152 l=2 nf=40 ad=44.08 as=44.08 pd=327.2 ps=327.2 $ two rows of the array

* unit current sources
XMU0_0 G0 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ 3.8/2: area for a 0.5 step match, Vdsat under 0.2 V
XMU1_0 G1 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU1_1 G1 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU2_0 G2 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU2_1 G2 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU2_2 G2 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU2_3 G2 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU3_0 G3 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU3_1 G3 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU3_2 G3 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU3_3 G3 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU3_4 G3 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU3_5 G3 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU3_6 G3 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU3_7 G3 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_0 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_1 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_2 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_3 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_4 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_5 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_6 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_7 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_8 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_9 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_10 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_11 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_12 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_13 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_14 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU4_15 G4 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_0 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_1 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_2 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_3 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_4 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_5 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_6 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_7 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_8 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_9 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_10 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_11 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_12 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_13 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_14 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_15 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_16 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_17 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_18 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_19 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_20 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_21 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_22 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_23 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_24 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_25 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_26 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_27 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_28 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_29 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_30 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU5_31 G5 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_0 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_1 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_2 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_3 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_4 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_5 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_6 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_7 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_8 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_9 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_10 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_11 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_12 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_13 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_14 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_15 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_16 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_17 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_18 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_19 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_20 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_21 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_22 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_23 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_24 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_25 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_26 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_27 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_28 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_29 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_30 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_31 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_32 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_33 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_34 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_35 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_36 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_37 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_38 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_39 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_40 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_41 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_42 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_43 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_44 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_45 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_46 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_47 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_48 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_49 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_50 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_51 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_52 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_53 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_54 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_55 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_56 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_57 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_58 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_59 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_60 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_61 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_62 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMU6_63 G6 IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMUF GF IBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18

* twin group nodes
* Each group has an idle twin node steered to the other output, so BBP and BBN carry the same
* capacitance at every code and the output common mode gives no code-dependent current.
XMHP0 H0 TD0 BBP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twin of the group switches, gates swapped
XMHN0 H0 TB0 BBN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHU0 H0 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ off, same drain diffusion as the group units
XMHP1 H1 TD1 BBP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN1 H1 TB1 BBN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHU1 H1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7.6 l=2 nf=2 ad=2.204 as=2.204 pd=16.36 ps=16.36
XMHP2 H2 TD2 BBP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHN2 H2 TB2 BBN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHU2 H2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=15.2 l=2 nf=4 ad=4.408 as=4.408 pd=32.72 ps=32.72
XMHP3 H3 TD3 BBP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHN3 H3 TB3 BBN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHU3 H3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=30.4 l=2 nf=8 ad=8.816 as=8.816 pd=65.44 ps=65.44
XMHP4 H4 TD4 BBP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHN4 H4 TB4 BBN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHU4 H4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=60.8 l=2 nf=16 ad=17.632 as=17.632 pd=130.88 ps=130.88
XMHP5 H5 TD5 BBP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMHN5 H5 TB5 BBN VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMHU5 H5 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=121.6 l=2 nf=32 ad=35.264 as=35.264 pd=261.76 ps=261.76
XMHP6 H6 TB6 BBP VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMHN6 H6 TD6 BBN VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMHU6 H6 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=243.2 l=2 nf=64 ad=70.528 as=70.528 pd=523.52 ps=523.52

* dummy units
XMUD0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMUD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMUD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMUD3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
.ends mixer_core

.subckt mixer_core_i VDD VSS DP DN LOP LON BBP BBN IB IBD T6 T5 T4 T3 T2 T1 T0
Xcore VDD VSS DP DN LOP LON BBP BBN IB IBD T6 T5 T4 T3 T2 T1 T0 mixer_core
.ends mixer_core_i

.subckt mixer_core_q VDD VSS DP DN LOP LON BBP BBN IB IBD T6 T5 T4 T3 T2 T1 T0
Xcore VDD VSS DP DN LOP LON BBP BBN IB IBD T6 T5 T4 T3 T2 T1 T0 mixer_core
.ends mixer_core_q
