blevreg line step with its sequencer, vin from its corner supply to the other end of 3.0 to 5.5 V and back at 1 V/us, 5 mA
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include sequencer.inc
.include common_sequenced.inc

* SUPPLIES
* The far end is 5.5 V from a low corner supply and 3.0 V from a high one. vin's
* waveform is set with alter, and the far end reaches the control block through a
* spare source.
.param vfar = {vdd > 4.25 ? 3.0 : 5.5}
vaon vaon 0 {vaon}
vin vin 0 dc {vdd}
vfar far 0 {vfar}

* release at 2 us, then a 5 mA load from the start
vpd pdsrc 0 pwl(0 {vaon} 2u {vaon} 2.005u 0)
iload vout 0 5m

.control
* 1 V/us both ways, the first edge 25 us after the release (pg is due within 20 us),
* 12 us at the far end and 25 us after the return, so that a restart by the sequencer
* is still measured to its end
let vnear = @vin[dc]
let vaway = @vfar[dc]
let ramp = abs(vaway - vnear)*1u
let up_start = 27u
let up_end = up_start + ramp
let down_start = up_end + 12u
let down_end = down_start + ramp
let run_end = down_end + 25u
alter @vin[pwl] = [ 0 $&vnear $&up_start $&vnear $&up_end $&vaway $&down_start $&vaway $&down_end $&vnear ]

* 20 ns largest step, below the sequencer's output delay
tran 5n $&run_end 0 20n
wrdata line_step.txt v(vout) v(vin) v(pg) v(bok)

* STATE CHECK
* 1 only if both shifters are high, the bias is good, pg is high and vout regulates
* in the 2 us before the first edge
let before = up_start - 2u
meas tran en_h_low min v(xdut.en_h) from=$&before to=$&up_start
meas tran en_hb_high max v(xdut.en_hb) from=$&before to=$&up_start
meas tran ss_h_low min v(xdut.ss_h) from=$&before to=$&up_start
meas tran ss_hb_high max v(xdut.ss_hb) from=$&before to=$&up_start
meas tran bok_low min v(bok) from=$&before to=$&up_start
meas tran pg_low min v(pg) from=$&before to=$&up_start
meas tran vout_low min v(vout) from=$&before to=$&up_start
meas tran vout_high max v(vout) from=$&before to=$&up_start
let shifted = (en_h_low gt 0.9*vnear) * (en_hb_high lt 0.1*vnear)
let soft_started = (ss_h_low gt 0.9*vnear) * (ss_hb_high lt 0.1*vnear)
let biased = bok_low gt 0.5*vecmin(v(vaon))
let powered_good = pg_low gt 0.5*vecmin(v(vaon))
let regulating = (vout_low gt 1.62) * (vout_high lt 1.98)
let enabled = shifted * soft_started * biased * powered_good * regulating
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
