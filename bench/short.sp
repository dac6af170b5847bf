blevreg short on vout, 50 mohm for 20 us from a settled state, no load, static enables
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include common_static.inc

ren en vaon 1k
rss ss_rel vaon 1k

* BENCH SHORT
* The switch is the bench's fault and no part of the macro. 3 to 23 us into the run.
vshort short_ctl 0 pwl(0 0 3u 0 3.001u 1 23u 1 23.001u 0)
sshort vout 0 short_ctl 0 short_switch
.model short_switch sw vt=0.5 vh=0.1 ron=0.05 roff=1g

* The shifters are latches and the bias has a zero-current state: start the operating
* point from the enabled, regulating state, so it converges without a transient fallback.
.nodeset v(xdut.en_h)={vdd} v(xdut.en_hb)=0 v(xdut.ss_h)={vdd} v(xdut.ss_hb)=0
.nodeset v(bok)={vaon} v(cmp)={vaon} v(vout)=1.8

.control
save vout vin#branch lim bok xdut.en_h xdut.en_hb xdut.ss_h xdut.ss_hb

* Operating point from a 100 us transient, as in the load step
optran 0 0 0 1u 100u 0
tran 5n 43u 0 20n
let isupply = -i(vin)
wrdata short.txt v(vout) isupply v(lim)

* STATE CHECK
* 1 only if both shifters are high, the bias is good, vout regulates and lim is low
* before the short
let supply = @vin[dc]
let logic_high = @vaon[dc]
meas tran en_h_low min v(xdut.en_h) from=1u to=3u
meas tran en_hb_high max v(xdut.en_hb) from=1u to=3u
meas tran ss_h_low min v(xdut.ss_h) from=1u to=3u
meas tran ss_hb_high max v(xdut.ss_hb) from=1u to=3u
meas tran bok_low min v(bok) from=1u to=3u
meas tran vout_low min v(vout) from=1u to=3u
meas tran vout_high max v(vout) from=1u to=3u
meas tran lim_before max v(lim) from=1u to=3u
let shifted = (en_h_low gt 0.9*supply) * (en_hb_high lt 0.1*supply)
let soft_started = (ss_h_low gt 0.9*supply) * (ss_hb_high lt 0.1*supply)
let biased = bok_low gt 0.5*logic_high
let regulating = (vout_low gt 1.62) * (vout_high lt 1.98)
let quiet = lim_before lt 0.1*logic_high
let enabled = shifted * soft_started * biased * regulating * quiet
print enabled
.endc
.end
