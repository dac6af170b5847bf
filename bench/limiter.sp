blevreg current limiter at rest and in power-down, its own supply current
.include ../circuit/blevreg_bias.spice

* SUPPLIES
* the limiter has its own 0 V source on vin, so its current is read apart from the bias
vin vin 0 {vdd}
vlimiter vin vin_lim 0
vout vout 0 1.8
ven en_src 0 pwl(0 0 1u 0 1.01u {vdd} 20u {vdd} 20.01u 0)
venb enb_src 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 20u 0 20.01u {vdd})
ren en_src en_h 1k
renb enb_src en_hb 1k

* BLOCKS AT NO LOAD
* The pass gate is set for about 20 uA, the divider's current; its sense copies follow.
xbias vin 0 en_h en_hb ota buf cmp ib_lim bok blevreg_bias
xlota ota ota vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbuf buf buf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp cmp cmp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbok bok 0 5f
vgate vin gate 0.75
xpass vin gate vout isense isl blevreg_pass
vsense isense 0 0.6
xilim vin_lim 0 vout isl lim_g ib_lim en_h en_hb lim_h blevreg_ilim
clim lim_h 0 5f

.control
save i(vlimiter) v(vin) v(lim_g) v(lim_h) v(bok)
tran 10n 30u
meas tran ilim_on avg i(vlimiter) from=15u to=19u
meas tran ilim_pd avg i(vlimiter) from=28u to=30u
meas tran lim_g_rest min v(lim_g) from=15u to=19u
meas tran lim_flag max v(lim_h) from=15u to=19u
meas tran bok_on min v(bok) from=15u to=19u
let ilim_rest_ua = ilim_on*1e6
let ilim_pd_ua = ilim_pd*1e6
* the pull-up on ea is off while lim_g stays within a threshold of vin
let lim_g_drop = vecmax(v(vin)) - lim_g_rest
print ilim_rest_ua ilim_pd_ua lim_g_drop

* STATE CHECK
* 1 only if the bias is good and lim_h is low at rest
let quiet = (bok_on gt 0.5*vecmax(v(vin))) * (lim_flag lt 0.1*vecmax(v(vin)))
print quiet
.endc
.end
