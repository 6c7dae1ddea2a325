* mixer baseband load

* The cell has no VSS pin, so the poly-to-substrate capacitance returns to VDD.

.subckt mixer_load VDD BBP BBN
XRLP VDD BBP VDD sky130_fd_pr__res_high_po w=2 l=8.6 $ 1.6 kohm: 0.4 V drop at 0.25 mA
XRLN VDD BBN VDD sky130_fd_pr__res_high_po w=2 l=8.6
.ends mixer_load
