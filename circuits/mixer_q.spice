* Q mixer: transconductor, core, load and LO bias
.subckt mixer_q VDD VSS INP INN LOP LON BBP BBN IB_GM IB_CORE IB_DAC IB_LO T6 T5 T4 T3 T2 T1 T0
xgm VDD VSS INP INN drain_p drain_n IB_GM mixer_gm
xcore VDD VSS drain_p drain_n gate_p gate_n BBP BBN IB_CORE IB_DAC T6 T5 T4 T3 T2 T1 T0 mixer_core_q
xload VDD BBP BBN mixer_load
xlo VDD VSS LOP LON gate_p gate_n IB_LO lo_bias

* core wire estimates, from the extraction of the drawn I core
Cwire_drain_p drain_p VSS 122f
Cwire_drain_n drain_n VSS 122f
Cwire_gate_p gate_p VSS 18f
Cwire_gate_n gate_n VSS 18f
Cwire_bbp BBP VSS 86f
Cwire_bbn BBN VSS 86f
.ends mixer_q
