blevreg output short, 20 us through 50 mohm, then release
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include common_static.inc

ren en vaon 1k
rss ss_rel vaon 1k

* SHORT FROM 5 TO 25 US
vshort short_ctl 0 pwl(0 0 5u 0 5.001u 1 25u 1 25.001u 0)
sshort vout 0 short_ctl 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=0.05 roff=1e12

* The shifters are latches and the bias has a zero-current state: start the operating
* point from the enabled, regulating state, so it converges without a transient fallback.
.nodeset v(xdut.en_h)={vdd} v(xdut.en_hb)=0 v(xdut.ss_h)={vdd} v(xdut.ss_hb)=0
.nodeset v(bok)={vaon} v(cmp)={vaon} v(vout)=1.8

.control
optran 0 0 0 1u 100u 0
save v(vin) v(vaon) v(vout) i(vin) v(lim) v(xdut.lim_g) v(xdut.xcore.ref_ss) v(xdut.xcore.ea) v(xdut.gate) v(xdut.isl) v(xdut.xilim.meas) v(xdut.en_h) v(xdut.ss_h) v(bok)
tran 2n 45u 0 10n
wrdata short.txt v(vout) i(vin) v(lim) v(xdut.lim_g) v(xdut.xcore.ref_ss) v(xdut.xcore.ea) v(xdut.gate) v(xdut.isl) v(xdut.xilim.meas)
let isupply = -i(vin)

* SHORT
meas tran ishort_avg avg isupply from=7u to=25u
meas tran ishort_min min isupply from=7u to=25u
meas tran ishort_max max isupply from=7u to=25u
meas tran ishort_peak max isupply from=5u to=7u
let ishort_ma = ishort_avg*1e3
let ishort_pp_pct = 100*(ishort_max - ishort_min)/ishort_avg
let ishort_peak_ma = ishort_peak*1e3
print ishort_ma ishort_pp_pct ishort_peak_ma
meas tran vout_short avg v(vout) from=7u to=25u
meas tran lim_during min v(lim) from=7u to=25u
meas tran lim_before max v(lim) from=1u to=5u

* RETURN
meas tran vout_peak max v(vout) from=25u to=45u
meas tran vout_final avg v(vout) from=44u to=45u
let band = 0.02*vout_final
let after = time gt 25u
let outside = abs(v(vout) - vout_final) gt band
let t_last = vecmax(time*after*outside)
let return_us = (t_last - 25u)*1e6
print return_us
meas tran lim_after max v(lim) from=40u to=45u

* STATE CHECK
meas tran en_h_low min v(xdut.en_h) from=1u to=5u
meas tran ss_h_low min v(xdut.ss_h) from=1u to=5u
meas tran bok_low min v(bok) from=1u to=5u
meas tran vout_low min v(vout) from=1u to=5u
meas tran vout_high max v(vout) from=1u to=5u
let supply = vecmin(v(vin))
let enabled = (en_h_low gt 0.9*supply) * (ss_h_low gt 0.9*supply) * (bok_low gt 0.5*vecmin(v(vaon))) * (vout_low gt 1.62) * (vout_high lt 1.98)
print enabled
.endc
.end
