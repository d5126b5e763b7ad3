* afe_bgood bias-good with its own rail reference

* Junction areas: ad = as = 0.29 um times the width, pd = ps = 2 (W + 0.29 nf)

.subckt afe_bgood vdd vss en ib bgood

* Enable complement
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference input, a copy of afe_bias's xp1, so every copy below keeps its old ratio to the core
* gm/ID 12, pfet_01v8_lvt L2 tt: 0.18 uA/um, 56 um for the 10 uA sink
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6
xoffp ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS bias, a quarter of ib
* gm/ID 17, nfet_01v8 L4 tt: 0.31 uA/um, so the tail keeps 0.1 V of saturation margin at ss_cold
xpn nbias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xoffn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Core current against a small reference
* The copy reads the core through ib, so it sits at 0 V whenever the core is off, at any rail. A quarter of
* ib gives about 2 V on 800 kohm, and the first inverter switches near an NMOS threshold, so it reads current
* once the core carries about a third of its own. At ff_hot below 0.85 V, leakage holds the core near 1% of
* its current, which leaves sense near 20 mV.
xgcp sense ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
xgr sense vss vss bg_sense_load
xgi1p starve sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi1n starve sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgi2p fed starve vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi2n fed starve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Headroom lock: a standard-Vt PMOS against a 0.13 uA copy of nbias
* Below about 1.1 V the comparator's pair and loads run out of headroom, and its output is then undefined.
* The lock opens where the standard-Vt PMOS carries the copy with the whole rail across it.
xlkp headroom enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlkn headroom nbias vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=16 ad=0.493 as=0.493 pd=3.98 ps=3.98
xlko headroom enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Reference branch sense: the 1x emitter above an NMOS threshold against a 30 nA copy of ib
* The branches are fed from the rail, so they have no state without current, but the comparator's inputs
* are undefined while they carry none (en just risen, a low rail), and the rail must then read as down.
xrsp refb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsn refb e1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrso refb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrfp refok refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrfn refok refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Core ready: current, headroom and reference branch current
xhp1 halt fed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhp2 halt headroom vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhp3 halt refok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhn1 halt fed hn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhn2 hn1 headroom hn2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhn3 hn2 refok vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
xgi3p run halt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi3n run halt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Rail detector: equal currents in a 1x and an 8x PNP exactly when the rail is at the threshold
* Each branch hangs on vt through 62 units; the 8x branch has 11 units above its emitter. With equal
* currents I, x2 - e1 = I R1 - dVBE, so the comparator's sign is the rail's, and the threshold is
* (1 + Rt/Rb) VEB + ((1 + Rt/Rb) Ra + 2 Rt) dVBE / R1, a ratio of res_high_po units over a bandgap.
* Ra sets the temperature coefficient to zero near 27 C. The bleed Rb sets the threshold, and its lower
* 20 units are shorted while the rail reads low, which gives about 40 mV of hysteresis. About 3 uA a
* branch at tt, so that e1 and x2 settle within 0.15 us of en against the pair's gates.
* The switch is 0.5 um long, because a 0.15 um pfet_01v8 leaks about 50 nA per um at ff_hot, and wide,
* because its resistance adds to the 26 units above vt.
xsw rs enb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=211.6 ps=211.6
xrt rs vt vss bg_string26
xrb vt hb vss bg_string104
xrh hb vss vss bg_string20
xhy hb lowr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra1 vt e1 vss bg_string62
xra2 vt x2 vss bg_string62
xr1 x2 e2 vss bg_string11

* PNP of the 1x branch in the middle of the eight of the 8x branch, each drawn on its own
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Rail comparator, x2 against e1
* An offset at its input moves the threshold about 13 times over, so the pair is large and split into
* four quarters a side for a common centroid. The tail is twice nbias, 5 uA. Pair gm/ID 24,
* nfet_01v8_lvt L4 tt: 31 nA/um, so its tail keeps 0.3 V at ss_cold with e1 at 0.8 V. Loads gm/ID 12,
* pfet_01v8_lvt L8 tt: 78 nA/um. A load's VSG mismatch is five times the pair's VGS mismatch for equal
* area, so the loads are 256 um2 a side. Degenerating smaller loads instead took 0.13 V of headroom, and
* the comparator then read the rail as up at 1.25 V at sf and -40 C. The second stage is a quarter of a
* side's loads against an eighth of the tail, so it balances with the pair. A full copy put 1 pF on cx,
* and on a 1.8 V/ms ramp the comparator then lagged the rail by about 10 mV each way.
xcta ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xcm1a cm e1 ctail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcm2a cx x2 ctail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcm2b cx x2 ctail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcm1b cm e1 ctail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcm2c cx x2 ctail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcm1c cm e1 ctail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcm1d cm e1 ctail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcm2d cx x2 ctail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcl1a cm cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl2a cx cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl2b cx cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl1b cm cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl2c cx cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl1c cm cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl1d cm cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl2d cx cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xco ok cx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs ok nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Hold the comparator at rail low until the core, the headroom and the reference branches are there
xchx cx run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcho ok halt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcip lowr ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcin lowr ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Raw condition: en, core running, rail up
xrp1 r1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrp2 r2 halt r1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrp3 raw lowr r2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrn1 raw enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn2 raw halt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn3 raw lowr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrip rawb raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrin rawb raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Stretch node: emptied while the raw condition is false, charged while it holds
* Before the first rise since en a 0.45 uA copy charges it to the Schmitt trigger in about 0.3 us, which
* lets the rail reference and the comparator settle from their start-up before the rail is judged. Once
* armed, only the 30 nA copy charges it, so bgood comes back at least 1 us after any fall; the shortest
* recharge starts just below the Schmitt trigger's falling threshold.
xsdn stretch rawb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssw sq rawb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsfw sf armed sq vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsfc stretch ib sf vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1/22 of xpb
xsch stretch ib sq vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1/330 of xpb
xcst stretch vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 fF; less would need the 30 nA copy longer than 5 um

* Schmitt trigger on the stretch node, switching near 0.66 and 0.37 of the rail
xtp1 tp stretch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp2 holdb stretch tp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp3 tp holdb vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn1 tn stretch vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn2 holdb stretch tn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn3 tn holdb vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Output driver, a taper of three into about 50 fF of cells and wire
* One 2/0.5 inverter gave a 1.9 ns edge at ss_cold, beyond the 1.5 ns input limit of the sequencer's cells
* in the slow library. The PMOS are 0.25 um long, as 0.15 um leaks about 50 nA per um at ff_hot.
xo1p bg1 holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n bg1 holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2p bg2 bg1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n bg2 bg1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop bgood bg2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xon bgood bg2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Arming latch, set by bgood and cleared by en low or while the core is not ready
* With en tied to the rail, en never clears it, and it powered up armed at random. The first rise then
* waited for the 30 nA copy, 2 to 7 us after the rail passed the threshold.
xap1 a1 bgood vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xap2 fresh armed a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xan1 fresh bgood vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xan2 fresh armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xap3 a2l enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xap5 a3l halt a2l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xap4 armed fresh a3l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xan3 armed enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xan5 armed halt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xan4 armed fresh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Rail resistor units, about 1.7 kohm each; wide, so that their mismatch stays below that of the pair
.subckt bg_string1 a b sub
xu a b sub sky130_fd_pr__res_high_po w=2.85 l=13.5
.ends bg_string1

.subckt bg_string2 a b sub
xs1 a m1 sub bg_string1
xs2 m1 b sub bg_string1
.ends bg_string2

.subckt bg_string4 a b sub
xs1 a m1 sub bg_string2
xs2 m1 b sub bg_string2
.ends bg_string4

.subckt bg_string8 a b sub
xs1 a m1 sub bg_string4
xs2 m1 b sub bg_string4
.ends bg_string8

.subckt bg_string16 a b sub
xs1 a m1 sub bg_string8
xs2 m1 b sub bg_string8
.ends bg_string16

.subckt bg_string32 a b sub
xs1 a m1 sub bg_string16
xs2 m1 b sub bg_string16
.ends bg_string32

.subckt bg_string64 a b sub
xs1 a m1 sub bg_string32
xs2 m1 b sub bg_string32
.ends bg_string64

.subckt bg_string11 a b sub
xs1 a m1 sub bg_string8
xs2 m1 m2 sub bg_string2
xs3 m2 b sub bg_string1
.ends bg_string11

.subckt bg_string62 a b sub
xs1 a m1 sub bg_string32
xs2 m1 m2 sub bg_string16
xs3 m2 m3 sub bg_string8
xs4 m3 m4 sub bg_string4
xs5 m4 b sub bg_string2
.ends bg_string62

.subckt bg_string26 a b sub
xs1 a m1 sub bg_string16
xs2 m1 m2 sub bg_string8
xs3 m2 b sub bg_string2
.ends bg_string26

.subckt bg_string104 a b sub
xs1 a m1 sub bg_string64
xs2 m1 m2 sub bg_string32
xs3 m2 b sub bg_string8
.ends bg_string104

.subckt bg_string20 a b sub
xs1 a m1 sub bg_string16
xs2 m1 b sub bg_string4
.ends bg_string20

* Core current sense load, eight bars of about 100 kohm
.subckt bg_sense_load a b sub
xr1 a m1 sub sky130_fd_pr__res_high_po w=0.35 l=100
xr2 m1 m2 sub sky130_fd_pr__res_high_po w=0.35 l=100
xr3 m2 m3 sub sky130_fd_pr__res_high_po w=0.35 l=100
xr4 m3 m4 sub sky130_fd_pr__res_high_po w=0.35 l=100
xr5 m4 m5 sub sky130_fd_pr__res_high_po w=0.35 l=100
xr6 m5 m6 sub sky130_fd_pr__res_high_po w=0.35 l=100
xr7 m6 m7 sub sky130_fd_pr__res_high_po w=0.35 l=100
xr8 m7 b sub sky130_fd_pr__res_high_po w=0.35 l=100
.ends bg_sense_load
.ends afe_bgood
