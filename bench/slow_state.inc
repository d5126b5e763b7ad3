* Enable high and modes held at the slow state through resistors
ven en_src 0 {vdd}
ren en_src en 1k
rpreset preset 0 10k
rfast fast 0 10k
rmid mid 0 10k
rsettle settle 0 10k
