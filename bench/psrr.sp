blevreg supply rejection at 5 mA
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include common_static.inc

ren en vaon 1k
rss ss_rel vaon 1k
iload vout 0 5m

* The shifters are latches and the bias has a zero-current state: start the operating
* point from the enabled, regulating state, so it converges without a transient fallback.
.nodeset v(xdut.en_h)={vdd} v(xdut.en_hb)=0 v(xdut.ss_h)={vdd} v(xdut.ss_hb)=0
.nodeset v(bok)={vaon} v(cmp)={vaon} v(vout)=1.8

.control
* Newton, gmin and source stepping fail at most points of this circuit, and ngspice's 10 us
* transient fallback leaves the 1 nF output still slewing, so the operating point comes from a
* 100 us transient alone. 50 and 300 us gave the same output within 0.1 mV (ff_cold, ss_hot).
* A 1 us step gave the same output within 30 uV in a third of the time (ss and ff, regulation).
optran 0 0 0 1u 100u 0
op

* STATE CHECK
* 1 only if both shifters are high, the bias is good and vout regulates
let supply = v(vin)
let shifted = (v(xdut.en_h) gt 0.9*supply) * (v(xdut.en_hb) lt 0.1*supply)
let soft_started = (v(xdut.ss_h) gt 0.9*supply) * (v(xdut.ss_hb) lt 0.1*supply)
let biased = v(bok) gt 0.5*v(vaon)
let regulating = (v(vout) gt 1.62) * (v(vout) lt 1.98)
let enabled = shifted * soft_started * biased * regulating
let vout_op = v(vout)
print enabled vout_op

alter vin ac = 1
ac dec 20 1k 10meg
wrdata psrr.txt v(vout) v(xdut.gate) v(vin)
.endc
.end
