blevreg edge of limiting, load ramped through the limit with vout near 1.8 V, static enables
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include common_static.inc

ren en vaon 1k
rss ss_rel vaon 1k

* LOAD RAMP
* 5 to 45 mA in 20 us from 3 us, slow against the loop, so lim rises where the limiter takes over
* with the output still at its set point
iload vout 0 pwl(0 5m 3u 5m 23u 45m 25u 45m)

.nodeset v(xdut.en_h)={vdd} v(xdut.en_hb)=0 v(xdut.ss_h)={vdd} v(xdut.ss_hb)=0
.nodeset v(bok)={vaon} v(cmp)={vaon} v(vout)=1.8

.control
save vout vin#branch lim bok xdut.en_h xdut.en_hb xdut.ss_h xdut.ss_hb

optran 0 0 0 1u 100u 0
tran 5n 25u 0 20n
let isupply = -i(vin)
let logic_high = @vaon[dc]

* LIMIT AT THE EDGE
* supply current and output where lim first rises through half of vaon
meas tran edge_current find isupply when v(lim)=logic_high/2 rise=1
meas tran edge_vout find v(vout) when v(lim)=logic_high/2 rise=1
let edge_ma = edge_current*1e3
print edge_ma edge_vout

* STATE CHECK
* 1 only if both shifters are high, the bias is good, vout regulates and lim is low at 5 mA
let supply = @vin[dc]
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
