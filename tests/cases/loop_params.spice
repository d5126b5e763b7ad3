* known loop whose transconductance follows a bench parameter
.subckt loopcell vss
gamp out vss fb vss {gain_scale*1m}
r1 out vss 100k
c1 out vss 1p
r2 out fb 10k
c2 fb vss 2p
.ends loopcell
