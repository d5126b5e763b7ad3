* known fully differential loop: two halves with a shared common-mode feedback
.subckt looppair vss
gap outp vss fbp vss 1m
r1p outp vss 100k
c1p outp vss 1p
r2p outp fbp 10k
c2p fbp vss 2p
gan outn vss fbn vss 1m
r1n outn vss 100k
c1n outn vss 1p
r2n outn fbn 10k
c2n fbn vss 2p
* common-mode path only, which a differential break must not see
gcp outp vss cm vss 10m
gcn outn vss cm vss 10m
rcma outp cm 1meg
rcmb outn cm 1meg
.ends looppair
