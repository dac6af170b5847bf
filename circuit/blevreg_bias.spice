.subckt blevreg_bias vin vss en_h en_hb ib_ota ib_buf ib_cmp ib_lim bok_h

* BETA MULTIPLIER
* Both mirrors are wide-swing cascodes biased by a resistor in the diode branch, so the
* loop current holds within 5% from 3.0 to 5.5 V without a separate cascode branch.
* PMOS mirror, VSG about 1.2 V at 1 uA
xpmain pmir1 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcasc pgate pcasc pmir1 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmirror pmir2 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmirrorc ncasc pcasc pmir2 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS cascode drop, 0.3 V at 1 uA
xrpcasc pgate pcasc vss sky130_fd_pr__res_high_po_0p35 l=300
* NMOS cascode drop, 0.3 V at 1 uA
xrncasc ncasc ngate vss sky130_fd_pr__res_high_po_0p35 l=300
* unit NMOS diode, moderate inversion
xnmain nmir1 ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncasc ngate ncasc nmir1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four units, K = 4
xnwide nmir2 ngate degen vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xnwidec pcasc ncasc nmir2 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
* sets 1 uA at tt
xrdegen degen vss vss sky130_fd_pr__res_high_po_0p35 l=67

* START-UP
* The pull-up stack has its gates on vss, so its current does not depend on the loop. It
* carries at most 0.95 uA (ff_cold, 5.5 V, 3 sigma strong) against a turn-off copy of six
* loop units, and the copy must win by 3 at 3 sigma of its own devices and of the loop.
* enable switch
xpweak0 weak0 en_hb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak pull-up, 140 um in all
xpweak1 weak1 vss weak0 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpweak2 weak2 vss weak1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpweak3 weak3 vss weak2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpweak4 weak4 vss weak3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpweak5 weak5 vss weak4 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpweak6 weak6 vss weak5 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpweak7 start vss weak6 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* loop copy of 6, overpowers the pull-up; L = 2 keeps its gate load on ngate small
xnstartoff start ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7
* injector, pulls the PMOS gates
xnkick pcasc start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS GOOD
* The sense chain drops VSG plus a resistor drop that tracks the loop current, so sense
* passes the gate threshold of xndetect near vin = 2.7 V. Shorting the lower
* resistor while bok_h is high gives about 0.13 V of hysteresis.
* copy of 6, stronger than the sink
xpsense sense_top pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7
* level-shift diode
xpshift sense_drop sense_drop sense_top vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.4 V at 1 uA
xrsense1 sense_drop sense_tap vss sky130_fd_pr__res_high_po_0p35 l=400
* hysteresis, 0.12 V at 1 uA
xrsense2 sense_tap sense vss sky130_fd_pr__res_high_po_0p35 l=120
* hysteresis switch
xnhyst sense_tap bok_h sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink, unit copy
xnsense sense ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds sense low while the loop is dead
xnsensestart sense start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector load, 0.25 uA copy
xpdetect vin_low pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector, threshold near 0.8 V
xndetect vin_low sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sense filter, about 0.1 us with the sense chain
xcsense sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BIAS GOOD GATE
* good is pulled up by a loop copy and not by a logic PMOS. Below about 1.2 V the
* start-up node cannot rise, and a plain NOR let bok_h follow vin there.
* 0.25 uA copy, pull-up
xpgood good pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-downs, win over the copy
xnlow good vin_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnstart good start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter
xpinv1 good_b good vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv1 good_b good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output driver, few fF load
xpinv2 bok_h good_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv2 bok_h good_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUTS
* unit copies with the core's cascode, 0.6 V compliance
xnota ota_src ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnotac ib_ota ncasc ota_src vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbuf buf_src ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbufc ib_buf ncasc buf_src vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncmp cmp_src ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncmpc ib_cmp ncasc cmp_src vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlim lim_src ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlimc ib_lim ncasc lim_src vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE HOLD
* pcasc otherwise sits mostly on vss through its NMOS drains and resistor. pgate needs no
* capacitor, since its PMOS gates hold it to vin.
xcpcasc pcasc vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* DISABLE
* PMOS gates to vin
xpoffgate pgate en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS gates to ground
xnoffgate ngate en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* injector off
xnoffstart start en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector input low
xnoffsense sense en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vin_low high, so bok_h low
xpoffdetect vin_low en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends blevreg_bias
