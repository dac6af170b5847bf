blevreg regulation over load, static enables
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include common_static.inc

ren en vaon 1k
rss ss_rel vaon 1k
iload vout 0 0

* The shifters are latches and the bias has a zero-current state: start the operating
* point from the enabled, regulating state, so it converges without a transient fallback.
.nodeset v(xdut.en_h)={vdd} v(xdut.en_hb)=0 v(xdut.ss_h)={vdd} v(xdut.ss_hb)=0
.nodeset v(bok)={vaon} v(cmp)={vaon} v(vout)=1.8

.control
* Newton, gmin and source stepping fail at most points of this circuit, and ngspice's 10 us
* transient fallback leaves the 1 nF output still slewing, so the operating point comes from a
* 50 us transient alone. 50 and 300 us gave the same output within 0.1 mV (ff_cold, ss_hot).
* A 1 us step gave the same output within 30 uV in a third of the time (ss and ff, regulation).
optran 0 0 0 1u 50u 0
dc iload 0 10m 2.5m
meas dc vout_min min v(vout)
meas dc vout_max max v(vout)
meas dc vout_0ma find v(vout) at=0
meas dc vout_10ma find v(vout) at=10m

* STATE CHECK
* 1 only if both shifters are high, the bias is good and vout regulates at every point
let supply = vecmin(v(vin))
let shifted = (vecmin(v(xdut.en_h)) gt 0.9*supply) * (vecmax(v(xdut.en_hb)) lt 0.1*supply)
let soft_started = (vecmin(v(xdut.ss_h)) gt 0.9*supply) * (vecmax(v(xdut.ss_hb)) lt 0.1*supply)
let biased = vecmin(v(bok)) gt 0.5*vecmin(v(vaon))
let regulating = (vout_min gt 1.62) * (vout_max lt 1.98)
let enabled = shifted * soft_started * biased * regulating
print enabled
.endc
.end
