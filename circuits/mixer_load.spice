* mixer baseband load

* The cell has no VSS pin, so the poly-to-substrate capacitance returns to VDD.

.subckt mixer_load VDD BBP BBN
XRLP VDD BBP VDD sky130_fd_pr__res_high_po w=2 l=8.35 $ 1.57 kohm: 0.39 V of drop at tt
XRLN VDD BBN VDD sky130_fd_pr__res_high_po w=2 l=8.35
.ends mixer_load
