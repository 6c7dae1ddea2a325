* I mixer: transconductor, core, load and LO bias
.subckt mixer_i VDD VSS INP INN LOP LON BBP BBN IB_GM IB_CORE IB_DAC IB_LO T6 T5 T4 T3 T2 T1 T0
xgm VDD VSS INP INN drain_p drain_n IB_GM mixer_gm
xcore VDD VSS drain_p drain_n gate_p gate_n BBP BBN IB_CORE IB_DAC T6 T5 T4 T3 T2 T1 T0 mixer_core_i
xload VDD BBP BBN mixer_load
xlo VDD VSS LOP LON gate_p gate_n IB_LO lo_bias

* The core's wiring comes from its extraction, so no estimates sit here.
.ends mixer_i
