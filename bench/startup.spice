* athmr-afe bias start-up from the zero-current state
.include ../spice/afe_bias.spice
.include ../spice/afe_bgood.spice
.param t_en=1u

vsupply rail 0 {vdd}
rrail rail vdd 1
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+5n} {vdd})
ren en_src en 100

* Reference inputs of the blocks as PMOS diodes, each through its own current probe
vp_brg vdd brg_diode 0
vp_lna vdd lna_diode 0
vp_gain vdd gain_diode 0
vp_bufp vdd bufp_diode 0
vp_bufn vdd bufn_diode 0
vp_srv vdd srv_diode 0
vp_inj vdd inj_diode 0
xdb ib_brg ib_brg brg_diode brg_diode sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdl ib_lna ib_lna lna_diode lna_diode sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdg ib_gain ib_gain gain_diode gain_diode sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdp ib_bufp ib_bufp bufp_diode bufp_diode sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdn ib_bufn ib_bufn bufn_diode bufn_diode sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xds ib_srv ib_srv srv_diode srv_diode sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdi ib_inj ib_inj inj_diode inj_diode sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41

* Reference users: gates and filter inputs
cl1 vcm1 0 0.3p
cl2 vcm2 0 0.3p
cl3 vref_srv 0 0.3p
cl4 vref_brg 0 0.3p
cbgood bgood 0 50f

xdut vdd 0 en ib_brg ib_lna ib_gain ib_bufp ib_bufn ib_srv ib_inj vcm1 vcm2 vref_srv vref_brg ib_bg afe_bias
xbgood vdd 0 en ib_bg bgood afe_bgood

* Start bias-good's rail reference with both branches and their comparator off
.ic v(xbgood.vt)=0 v(xbgood.e1)=0 v(xbgood.x2)=0 v(xbgood.e2)=0 v(xbgood.ctail)=0 v(xbgood.stretch)=0

* Gear integration, because the trapezoidal rule leaves the probe current ringing from step to step by
* 5 to 10% once the LNA reference has switched on, while every node voltage has settled
.option method=gear
.tran 5n 20u
.control
run

* Fail unless bias-good rises
let high_state = v(bgood) gt 0.5*mean(v(vdd))
let points = length(high_state)
let rises = mean((high_state[1,points-1] - high_state[0,points-2]) gt 0.5)*(points-1)
if rises < 0.5
  echo "bgood never rose"
  quit 1
end
wrdata startup.dat i(vp_brg) i(vp_lna) i(vp_gain) i(vp_bufp) i(vp_bufn) i(vp_srv) i(vp_inj)
wrdata references.dat v(vref_brg) v(vref_srv) v(vcm1) v(vcm2)
.endc
.end
