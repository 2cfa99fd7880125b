* Lumped matching coil, Q of 15 at 24 GHz
* The kit has no inductor model and the coils are never drawn, so an ideal L with a plain series R stands in.
.subckt coil A B l=300p
L1 A mid {l}
R1 mid B {2*3.14159265*24e9*l/15}
.ends coil
