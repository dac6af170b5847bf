blevreg load step, 0.1 to 5 mA in 100 ns
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include common_static.inc

ren en vaon 1k
rss ss_rel vaon 1k
iload vout 0 pwl(0 0.1m 3u 0.1m 3.1u 5m)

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
* The operating-point transient settles vout, so the step comes 3 us into the run.
tran 2n 8u
wrdata load_step.txt v(vout)

* STATE CHECK
* 1 only if both shifters are high, the bias is good and vout regulates before the step
meas tran en_h_low min v(xdut.en_h) from=1u to=3u
meas tran en_hb_high max v(xdut.en_hb) from=1u to=3u
meas tran ss_h_low min v(xdut.ss_h) from=1u to=3u
meas tran ss_hb_high max v(xdut.ss_hb) from=1u to=3u
meas tran bok_low min v(bok) from=1u to=3u
meas tran vout_low min v(vout) from=1u to=3u
meas tran vout_high max v(vout) from=1u to=3u
let supply = vecmin(v(vin))
let shifted = (en_h_low gt 0.9*supply) * (en_hb_high lt 0.1*supply)
let soft_started = (ss_h_low gt 0.9*supply) * (ss_hb_high lt 0.1*supply)
let biased = bok_low gt 0.5*vecmin(v(vaon))
let regulating = (vout_low gt 1.62) * (vout_high lt 1.98)
let enabled = shifted * soft_started * biased * regulating
print enabled
.endc
.end
