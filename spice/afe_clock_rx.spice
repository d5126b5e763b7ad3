* afe_clock_rx clock receiver with hysteresis

* Junction areas on every MOSFET: ad=as=0.29*W, pd=ps=2*(W+0.29*nf)

.subckt afe_clock_rx vdd vss in hold out

* Schmitt trigger
* The bench clock has 5 ns edges; a plain buffer kicked its own input back across the threshold
* and clocked the sequencer twice, so the receiver needs about 0.3 V of hysteresis.
xp1 p1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 inb in p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 p1 inb vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the falling threshold
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 inb in n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 n1 inb vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sets the rising threshold

* Output NOR, which stops the sequencer's clock once ready holds
* Ready rises after a rising clock edge, so the gate can only cut a high phase short, never add an edge.
xp4 ph inb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp5 out hold ph vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4 out inb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 out hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends afe_clock_rx
