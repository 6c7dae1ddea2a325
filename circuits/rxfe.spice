* receive front-end, top level
.subckt rxfe VDD VSS RFIN LOIP LOIN LOQP LOQN BBIP BBIN BBQP BBQN
+ TRIMI6 TRIMI5 TRIMI4 TRIMI3 TRIMI2 TRIMI1 TRIMI0 TRIMQ6 TRIMQ5 TRIMQ4 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0

* reference
xbias VDD VSS ib_lna ib_balun ib_gm_i ib_gm_q ib_lo_i ib_lo_q ib_core_i ib_core_q ib_dac_i ib_dac_q bias

* LNA and its coils, outside the drawn core
xlna VDD VSS RFIN lna_gin lna_gate lna_source lna_out ib_lna lna
xlg lna_gin lna_gate coil l=18.3n
xls lna_source VSS coil l=1.5n
xld VDD lna_out coil l=10n

* balun
xbalun VDD VSS lna_out balun_p balun_n ib_balun balun

* I and Q mixers
xmixer_i VDD VSS balun_p balun_n LOIP LOIN BBIP BBIN ib_gm_i ib_core_i ib_dac_i ib_lo_i
+ TRIMI6 TRIMI5 TRIMI4 TRIMI3 TRIMI2 TRIMI1 TRIMI0 mixer_i
xmixer_q VDD VSS balun_p balun_n LOQP LOQN BBQP BBQN ib_gm_q ib_core_q ib_dac_q ib_lo_q
+ TRIMQ6 TRIMQ5 TRIMQ4 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 mixer_q
.ends rxfe
