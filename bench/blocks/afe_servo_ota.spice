* afe_servo_ota block testbench
.include $ROOT/spice/afe_servo_ota.spice

* Supply, enable and modes through 1 kohm
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vpre pre_src 0 0
rpre pre_src preset 1k
vfast fast_src 0 0
rfast fast_src fast 1k
vmid mid_src 0 0
rmid mid_src mid 1k

* Bias sink and reference
iib ib 0 10u
vref vref_src 0 0.4
rref vref_src vref 30k

* Chip outputs around 0.5 V
vcm cm 0 0.5
vd vd 0 0
einp inp cm vd 0 0.5
einn inn cm vd 0 -0.5

* Forced servo node
vvc vc 0 0.4

xota vdd 0 en ib preset fast mid inp inn vc vref afe_servo_ota

* Preset copies with Cs from either rail
vdd2 vdd2 0 {vdd}
vpre2 pre2 0 pulse(0 {vdd} 0 5n 5n 5u 20u)
vref2 vref2_src 0 0.4
rref2 vref2_src vref2 30k
vref3 vref3_src 0 0.4
rref3 vref3_src vref3 30k
iib2 ib2 0 10u
iib3 ib3 0 10u
xlow vdd2 0 en ib2 pre2 0 0 cm cm vclow vref2 afe_servo_ota
xhigh vdd2 0 en ib3 pre2 0 0 cm cm vchigh vref3 afe_servo_ota
cslow vclow 0 10p
cshigh vchigh 0 10p
.ic v(vclow)=0 v(vchigh)={vdd}

.control
op
let rail = v(vdd)
set supply = $&rail

* Sweep each mode: Gm at vc 0.4 V, then output current against vc at +-100 mV
set names = ( slow mid fast )
foreach index 1 2 3
  set mode = $names[$index]
  alter vfast dc = 0
  alter vmid dc = 0
  if $index = 3
    alter vfast dc = $supply
  end
  if $index = 2
    alter vmid dc = $supply
  end
  alter vvc dc = 0.4
  alter vd dc = 0
  dc vd -0.2 0.2 0.001
  let iout = i(vvc)
  let slope = deriv(iout)
  meas dc gm find slope at=0
  meas dc imax find iout at=0.2
  meas dc imin find iout at=-0.2
  meas dc isup find i(vdd) at=0
  let transconductance = gm*1e6
  let tail = (imax - imin)*0.5e6
  let current = (-isup - 10e-6)*1e6
  echo "ota_gm_us_$mode = $&transconductance"
  echo "ota_tail_ua_$mode = $&tail"
  echo "ota_supply_ua_$mode = $&current"

  alter vd dc = 0.1
  dc vvc 0 0.8 0.01
  let iout = i(vvc)
  meas dc ilo find iout at=0.1
  meas dc imid find iout at=0.4
  meas dc ihi find iout at=0.7
  let middle = imid*1e9
  let low = ilo/imid
  let high = ihi/imid
  echo "ota_source_na_vc040_$mode = $&middle"
  echo "ota_source_ratio_vc010_$mode = $&low"
  echo "ota_source_ratio_vc070_$mode = $&high"

  alter vd dc = -0.1
  dc vvc 0 0.8 0.01
  let iout = i(vvc)
  meas dc ilo find iout at=0.1
  meas dc imid find iout at=0.4
  meas dc ihi find iout at=0.7
  let middle = imid*1e9
  let low = ilo/imid
  let high = ihi/imid
  echo "ota_sink_na_vc040_$mode = $&middle"
  echo "ota_sink_ratio_vc010_$mode = $&low"
  echo "ota_sink_ratio_vc070_$mode = $&high"
end
alter vfast dc = 0
alter vmid dc = 0
alter vd dc = 0

* Preset from either rail
tran 10n 6u
meas tran vclow_3us find v(vclow) at=3u
meas tran vchigh_3us find v(vchigh) at=3u
let from_ground = (vclow_3us - 0.4)*1e3
let from_supply = (vchigh_3us - 0.4)*1e3
echo "preset_error_mv_from_0 = $&from_ground"
echo "preset_error_mv_from_vdd = $&from_supply"

* Power-down with en low
alter ven dc = 0
alter iib dc = 0
alter iib2 dc = 0
alter iib3 dc = 0
op
let sleep = -i(vdd)*1e9
echo "ota_sleep_na = $&sleep"
.endc
.end
