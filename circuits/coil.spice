* lumped coil with Q = 10 at 940 MHz
.subckt coil A B l=1n
L1 A mid {l}
R1 mid B {2*3.14159265*940e6*l/10}
.ends coil
