* known loop for the loop-gain measurement
.subckt loopcell vss
* inverting transconductor into R1 C1, fed back through R2 C2
gamp out vss fb vss 1m
r1 out vss 100k
c1 out vss 1p
r2 out fb 10k
c2 fb vss 2p
.ends loopcell
