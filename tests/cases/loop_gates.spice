* known loop for the loop-gain measurement, with numbered four-terminal devices
.subckt gm4 d g s b w=1
g1 d s g s 1m
.ends gm4
.subckt loopcell vss
* the transconductor drives out from fb; a second device on fb drives only a dead node
X7 out fb vss vss gm4 w=1
X8 dead fb vss vss gm4 w=1
rdead dead vss 1k
r1 out vss 100k
c1 out vss 1p
r2 out fb 10k
c2 fb vss 2p
.ends loopcell
