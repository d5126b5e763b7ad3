* afe_gain wake-up and step response
.include $ROOT/spice/afe_gain.spice
.include $ROOT/spice/afe_buffer.spice

* supply, enable at 2 us and afe_bias model
.param ibias={10u+(vdd-1.8)*2u/0.18}
vsup vdd 0 {vdd}
ven en0 0 pwl(0 0 2u 0 2.005u {vdd})
ren en0 en 100
gbias ib 0 en 0 {ibias/vdd}

* vcm2 reference behind its divider resistance
vref vcmsrc 0 0.5
rref vcmsrc vcm 30k

* LNA outputs: 20 mV differential step at 10 us, back at 14 us
vdm dm 0 pwl(0 0 10u 0 10.005u 20m 14u 20m 14.005u 0)
vlnacm lnacm 0 0.4
esp sp lnacm dm 0 0.5
esn sn lnacm dm 0 -0.5
rsp sp inp 2k
rsn sn inn 2k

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

.tran 2n 18u
.control
save v(outp) v(outn) i(vsup) i(vsupb)
run
let od = v(outp)-v(outn)
let ocm = (v(outp)+v(outn))/2
meas tran i_sleep avg i(vsup) from=0.5u to=1.9u
let sleep_ua = -i_sleep*1e6
echo "sleep_ua = $&sleep_ua"
meas tran ib_sleep avg i(vsupb) from=0.5u to=1.9u
let buffers_sleep_ua = -ib_sleep*1e6
echo "buffers_sleep_ua = $&buffers_sleep_ua"
meas tran t_ocm when ocm=0.49 rise=1 from=2u
let wake_ns = (t_ocm - 2u)*1e9
echo "wake_ns = $&wake_ns"
meas tran od_0 find od at=9.9u
meas tran od_1 find od at=13.9u
let step_mv = (od_1 - od_0)*1e3
echo "step_mv = $&step_mv"
let up_hi = od_1 - 1m
let dn_lo = od_0 + 1m
meas tran t_up when od=up_hi rise=last from=10u to=13.9u
meas tran t_dn when od=dn_lo fall=last from=14u to=17.9u
let settle_up_ns = (t_up - 10u)*1e9
let settle_dn_ns = (t_dn - 14u)*1e9
echo "settle_up_ns = $&settle_up_ns"
echo "settle_dn_ns = $&settle_dn_ns"
meas tran od_max max od from=10u to=14u
let overshoot_mv = (od_max - od_1)*1e3
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
