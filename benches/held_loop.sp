held_loop: loop gain of the held-drop diode, opened at its gate
.param vdd=1.8

vdd VDD 0 {vdd}

* constant-gm references, one copy each of XMpd and XMref
inp NP 0 50u
xnp NP NP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=205.8 ps=205.8
inn VDD NN 50u
xnn NN NN 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* loop opened at HK: closed for DC, driven for AC
lbreak HG HK 1g
cinject INJ HK 1
vinject INJ 0 dc 0 ac 1

* outputs held at their pin voltages
vgmi GMI 0 0.72
vgmq GMQ 0 0.72
vloi LOI 0 0.75
vloq LOQ 0 0.75
vci CI 0 0.3
vcq CQ 0 0.3
vdi DI 0 0.5
vdq DQ 0 0.5

xdut VDD 0 NP NN HG HK GMI GMQ LOI LOQ CI CQ DI DQ held_drop

.control
set num_threads=1
ac dec 40 1k 10g
let loop = -v(hg)/v(hk)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac dc_gain_db find loop_db at=1k
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=crossover_hz
let phase_margin_deg = 180 + crossing_deg
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
