.subckt blevreg_ilim vin vss vout isl lim_g ib_lim en_h en_hb lim_h

* BIAS
* ib_lim sinks about 0.5 uA; each copy below is a quarter of it, xpfo two quarters
xpb ib_lim ib_lim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphr hr ib_lim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfo f ib_lim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcs cs ib_lim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcr cr ib_lim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE HOLD
* Common-gate pair on vout (xnhr) and isl (xnho), folded at f through the cascode xphc into hg
* against xnsg, so hg can sit a threshold below isl and xnh holds isl at vout from a short to
* 1.9 V. In a short hg rises to f and xnh is a closed switch onto meas.
* The pair's p-wells are isolated and tied to their sources: with the body at vss, hr would need
* about 1.3 V above vout, more than a 3.0 V vin leaves with vout at 1.9 V.
xnhr hr hr vout vout sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnho f hr isl isl sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphc hg vc f vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode bias, a long diode so that f stays 0.18 V or more below vin
xpcd vc vc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncd vc cr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fold sink
xnsg hg cr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Miller capacitor, xnh is the hold loop's second stage. Keep it small: it sets how fast isl
* follows a short's edge.
xchm hg isl sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xnh isl hg meas vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Measuring resistor, about 60 mV at the limit. N-diffusion rises 1.42e-3/K against 0.51e-3/K for
* res_high_po, which takes out part of the reference's PTAT slope: with res_high_po the limit
* spanned 20.4 to 36.6 mA over the corners.
xrm meas vss vss sky130_fd_pr__res_generic_nd w=4 l=16.4

* REFERENCE AND LIMIT AMPLIFIER
* Both diodes carry the same current at a fifth of each other's density, so cs and cr are equal
* when meas is nUT ln 5 above vss, about 50 mV. The reference is PTAT and independent of the bias
* current; a resistor drop from ib_lim followed the bias current's spread of 0.78 to 2.1 times its
* tt value over the corners.
* xnr copies cs and grows exponentially with the excess, pulling lim_g down against xpu, the
* copy of cr's branch. The limiter loop is compensated by the Miller capacitor from ea to lim_g
* in the core, so lim_g must stay a current-driven node here.
xncs cs cs meas vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xncr cr cr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnr lim_g cs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnq pq cr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpq pq pq vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu lim_g pq vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cs follows a fast rise of meas through this capacitor, ahead of its diode. With 16 um copies and
* a 10 um capacitor the extracted core rang at 20 MHz for 3 us in a short at ff_hot.
xccs meas cs sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* LIMIT FLAG
* a fifth of the pull-up's current against xnlf, then two inverters
xplf lf lim_g vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlf lf cr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpi1 lfb lf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 lfb lf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpi2 lim_h lfb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 lim_h lfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN
xoffb ib_lim en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffg lim_g en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffq pq en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hr goes to vout rather than vss, which would forward-bias xnhr's drain to its p-well
xoffhr hr en_hb vout vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffhg hg en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffcs cs en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffcr cr en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xofflf lf en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* f goes to vin for the same reason on xnho's drain
xofff f en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffvc vc en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends blevreg_ilim
