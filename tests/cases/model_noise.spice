* noise case
.subckt unitres a b
rbody a b 1k
.ends unitres
.subckt lna inp s1 tail outp cms
x1 s1 tail unitres
x2 outp cms unitres
.ends lna
.subckt chain inp outp
xlna inp s1 0 outp 0 lna
xgain inp outp unitres
.ends chain
v1 in 0 dc 0 ac 1
xdut in out chain
r9 out 0 1k
.control
noise v(out) v1 dec 1 1k 10k 1
setplot previous
set filetype=ascii
write noise.raw
.endc
.end
