* afe_gain loop gains and margins
.include $ROOT/spice/afe_gain.spice
.include $ROOT/spice/afe_buffer.spice

* supply, enable and afe_bias model
.param ibias={10u+(vdd-1.8)*2u/0.18}
vsup vdd 0 {vdd}
ven en 0 {vdd}
gbias ib 0 en 0 {ibias/vdd}

* vcm2 reference behind its divider resistance, also the common-mode test input
vref vcmsrc 0 dc 0.5 ac 0
rref vcmsrc vcm 30k

* LNA outputs: differential source at 0.40 V behind 2 kohm per side
vdm dm 0 dc 0 ac 0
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

* differential test current into the outputs
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0 180

.control
save v(outp) v(outn) v(vcm) v(x1.ga) v(x1.gb)

* amplifier gain from its summing nodes to the outputs, driven from the input
alter @vdm[acmag]=1
ac dec 40 1k 1g
let aamp = (v(outp)-v(outn))/(v(x1.ga)-v(x1.gb))

* return of the feedback network, driven by current at the outputs
alter @vdm[acmag]=0
alter @iinjp[acmag]=1
alter @iinjn[acmag]=1
ac dec 40 1k 1g
let beta = (v(x1.ga)-v(x1.gb))/(v(outp)-v(outn))
let tdm = -ac1.aamp*beta
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac dm_loop_100k_db find tdm_db at=100k
meas ac dm_cross_hz when tdm_db=0 fall=1
meas ac dm_phase find tdm_ph when tdm_db=0 fall=1
let dm_pm_deg = 180 + dm_phase
echo "dm_pm_deg = $&dm_pm_deg"

* common-mode loop from vcm: the CMFB pairs see vcm and the output common mode alike
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
alter @vref[acmag]=1
ac dec 40 1k 1g
let hcm = (v(outp)+v(outn))/2/v(vcm)
let tcm = hcm/(1-hcm)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_loop_dc_db find tcm_db at=1k
meas ac cm_cross_hz when tcm_db=0 fall=1
meas ac cm_phase find tcm_ph when tcm_db=0 fall=1
let cm_pm_deg = 180 + cm_phase
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
