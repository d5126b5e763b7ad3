* passives for the model bench's network measurement
.subckt afe_lna vdd vss en ib vcm inp inn outp outn
r1 s1 tail 100
r2 s1 tail 100
r3 s2 tail 50
r4 outp cms 2.7k
r5 outn cms 2.7k
r6 cms vss 1meg
c1 outp vss 1p
.ends afe_lna

.subckt afe_gain vdd vss en ib vcm inp inn outp outn
.param rin=18k rf=100k
r1 inp gb {rin}
r2 inn ga {rin}
r3 outp ga {rf}
r4 outn gb {rf}
c1 outp ga 100f
c2 outn gb 100f
c3 ga vss 600f
.ends afe_gain

.subckt afe_servo_inj vdd vss en ib settle vc vref outp outn
c1 vc vss 4p
c2 vc vss 6p
r1 vref vf 1meg
c3 vf vss 10p
.ends afe_servo_inj
