blevreg line step, vin from its corner supply to the other end of 3.0 to 5.5 V and back at 1 V/us, 5 mA
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include common_static.inc

ren en vaon 1k
rss ss_rel vaon 1k
iload vout 0 5m

* SUPPLY STEP
* The far end is 5.5 V from a low corner supply and 3.0 V from a high one. Its value reaches
* the control block through a spare source, where vin's waveform is set with alter.
.param vfar = {vdd > 4.25 ? 3.0 : 5.5}
vfar far 0 {vfar}

* The shifters are latches and the bias has a zero-current state: start the operating
* point from the enabled, regulating state, so it converges without a transient fallback.
.nodeset v(xdut.en_h)={vdd} v(xdut.en_hb)=0 v(xdut.ss_h)={vdd} v(xdut.ss_hb)=0
.nodeset v(bok)={vaon} v(cmp)={vaon} v(vout)=1.8

.control
* 1 V/us both ways, first edge 3 us into the run, 10 us at each end
let vnear = @vin[dc]
let vaway = @vfar[dc]
let ramp = abs(vaway - vnear)*1u
let up_start = 3u
let up_end = up_start + ramp
let down_start = up_end + 10u
let down_end = down_start + ramp
let run_end = down_end + 10u
alter @vin[pwl] = [ 0 $&vnear $&up_start $&vnear $&up_end $&vaway $&down_start $&vaway $&down_end $&vnear ]

* operating point from a transient alone, as in the load step
optran 0 0 0 1u 100u 0
tran 2n $&run_end
wrdata line_step.txt v(vout) v(vin)

* STATE CHECK
* 1 only if both shifters are high, the bias is good and vout regulates before the edge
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

* OUTPUT ACROSS BOTH EDGES
* Each measure is checked, because a failed one keeps an old value.
meas tran vin_far find v(vin) at=$&down_start
meas tran vout_max max v(vout) from=$&up_start to=$&run_end
meas tran vout_min min v(vout) from=$&up_start to=$&run_end
if (abs(vin_far - vaway) gt 0.01)
  echo "vin never reached the far end of the step"
  quit 1
end
if (vout_max lt vout_min)
  echo "vout_max and vout_min are not measured"
  quit 1
end
print vout_max vout_min
.endc
.end
