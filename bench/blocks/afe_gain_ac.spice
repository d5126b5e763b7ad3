* afe_gain operating point, ac and noise
.include $ROOT/spice/afe_gain.spice
.include $ROOT/spice/afe_buffer.spice

* supply, enable and afe_bias model
.param ibias={10u+(vdd-1.8)*2u/0.18}
vsup vdd 0 {vdd}
ven en 0 {vdd}
gbias ib 0 en 0 {ibias/vdd}

* vcm2 reference behind its divider resistance
vref vcmsrc 0 0.5
rref vcmsrc vcm 30k

* LNA outputs: differential source at 0.40 V behind 2 kohm per side
vdm dm 0 dc 0 ac 1
vlnacm lnacm 0 0.4
esp sp lnacm dm 0 0.5
esn sn lnacm dm 0 -0.5
rsp sp inp 2k noisy=0
rsn sn inn 2k noisy=0

x1 vdd 0 en ib vcm inp inn outp outn afe_gain

* buffers with the ADC load, and the wire-load estimate
gbufp ibp 0 en 0 {ibias/vdd}
gbufn ibn 0 en 0 {ibias/vdd}
vsupb vddb 0 {vdd}
xbufp vddb 0 en ibp outp bp afe_buffer
xbufn vddb 0 en ibn outn bn afe_buffer
cadcp bp 0 5.2p
cadcn bn 0 5.2p
cwp outp 0 0.3p
cwn outn 0 0.3p

.control
save v(outp) v(outn) v(inp) v(inn) v(vcm) i(vsup) v(x1.ga) v(x1.gb) v(x1.d1a) v(x1.d1b) v(x1.tail) v(x1.s6a) v(x1.x7a) v(x1.vbnc) v(x1.vbpc) v(x1.pg) v(x1.cmx) v(x1.x12)
op
let idd_ma = -i(vsup)*1e3
let ocm = (v(outp)+v(outn))/2
let ocm_err = ocm - 0.5
let icm = (v(x1.ga)+v(x1.gb))/2
echo "idd_ma = $&idd_ma"
print ocm ocm_err icm v(x1.d1a) v(x1.d1b) v(x1.tail) v(x1.s6a) v(x1.x7a) v(x1.vbnc) v(x1.vbpc) v(x1.pg) v(x1.cmx) v(x1.x12)
ac dec 20 1k 1g
let gdb = vdb(outp,outn)
meas ac gain_db find gdb at=100k
let g3 = gain_db - 3
meas ac f3db_hz when gdb=g3 fall=1
meas ac peak_db max gdb

* noise referred to the LNA open-circuit voltage, source resistors silent
save all
noise v(outp,outn) vdm dec 20 1k 100meg
setplot noise1
let vn = inoise_spectrum
let fr = frequency
let k = 0
while fr[k] < 99.9k
  let k = k + 1
end
let vn_100k_nv = vn[k]*1e9
let f_noise_hz = fr[k]
echo "f_noise_hz = $&f_noise_hz"
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end
