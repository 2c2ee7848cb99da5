.subckt coil a b l=1n
.param q=10 fq=4e9
* SERIES LOSS
* The kit has no inductor model, so the coil is a lumped L with the series
* resistance that gives Q = 10 at 4 GHz.
lcoil a mid {l}
rcoil mid b {2*3.14159265*fq*l/q}
.ends coil
