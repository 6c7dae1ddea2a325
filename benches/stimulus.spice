* bench sources around rxfe

* LO pair: 0 to 1 V squares through 50 ohm, 50 ps edges, from their 0.5 V mean after a lead-in
.subckt lo_drive P N VSS delay=0 period=1.0638298e-9 edge=50p lead=1n
.param start={lead+delay}
vp p_open VSS pwl(0 0.5 {start} 0.5 {start+edge/2} 1 {start+period/2-edge/2} 1
+ {start+period/2+edge/2} 0 {start+period-edge/2} 0 {start+period+edge/2} 1) r={start+edge/2}
vn n_open VSS pwl(0 0.5 {start} 0.5 {start+edge/2} 0 {start+period/2-edge/2} 0
+ {start+period/2+edge/2} 1 {start+period-edge/2} 1 {start+period+edge/2} 0) r={start+edge/2}
rp p_open P 50
rn n_open N 50
.ends lo_drive

* trim code: seven pins through 1 kohm, two's complement bits at 0 or vdd
.subckt trim_drive B6 B5 B4 B3 B2 B1 B0 VSS bit6=0 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 high=1.8
v6 o6 VSS {bit6*high}
v5 o5 VSS {bit5*high}
v4 o4 VSS {bit4*high}
v3 o3 VSS {bit3*high}
v2 o2 VSS {bit2*high}
v1 o1 VSS {bit1*high}
v0 o0 VSS {bit0*high}
r6 o6 B6 1k
r5 o5 B5 1k
r4 o4 B4 1k
r3 o3 B3 1k
r2 o2 B2 1k
r1 o1 B1 1k
r0 o0 B0 1k
.ends trim_drive

* baseband pair load
.subckt baseband_load P N
r1 P N 10k
c1 P N 1p
.ends baseband_load
