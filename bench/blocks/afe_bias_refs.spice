* afe_bias references over temperature
.include $ROOT/spice/afe_bias.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}

* Block reference inputs at a typical pin voltage
vib1 vib 0 1.0
vb ib_brg vib 0
vl ib_lna vib 0
vg ib_gain vib 0
vbp ib_bufp vib 0
vbn ib_bufn vib 0
vs ib_srv vib 0
vi ib_inj vib 0
vbg ib_bg vib 0

xbias vdd 0 en ib_brg ib_lna ib_gain ib_bufp ib_bufn ib_srv ib_inj vcm1 vcm2 vref_srv vref_brg ib_bg afe_bias

.control
op
let ib = -i(vl)*1e6
echo "ib_ua = $&ib"
let ib_gain = -i(vg)*1e6
echo "ib_gain_ua = $&ib_gain"
print v(xbias.vbg) v(vref_brg) v(vref_srv) v(vcm1) v(vcm2) i(vdd)
dc temp -40 85 62.5
print v(vref_brg) v(vref_srv) v(xbias.vbg) i(vl)
.endc
.end
