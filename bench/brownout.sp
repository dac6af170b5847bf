blevreg brown-out with its sequencer, vin below the bias-good threshold and back, 5 mA at 1.8 V
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include sequencer.inc
.include common_sequenced.inc
.param fall_us_per_v=1

* SUPPLIES
* vin's waveform is set with alter. The slew and the bottom reach the control block
* through spare sources.
vaon vaon 0 {vaon}
vin vin 0 dc {vdd}
vslew slew 0 {fall_us_per_v}
rslew slew 0 1meg
vbottom bottom 0 2.4
rbottom bottom 0 1meg

* release at 2 us
vpd pdsrc 0 pwl(0 {vaon} 2u {vaon} 2.005u 0)
* 5 mA at 1.8 V. A resistor and not a current sink, because vout falls to 0 V in the
* brown-out, and a sink would pull it below ground.
rload vout 0 360

.control
* vin falls at 1 V/us from the corner's supply to 2.8 V, then at the bench's slew
* to 2.4 V, stays there 5 us and returns the same way. The slow part starts at 2.8 V,
* above every bias-good trip level, to keep the run short. The first edge starts 25 us
* after the release, and the run ends 25 us after vin is back.
let vnear = @vin[dc]
let slew = @vslew[dc]*1u
let vlow = @vbottom[dc]
let fall_start = 27u
let vslow = 2.8
let at_edge = fall_start + (vnear - vslow)*1u + 10n
let at_bottom = at_edge + (vslow - vlow)*slew
let rise_start = at_bottom + 5u
let back_edge = rise_start + (vslow - vlow)*slew
let rise_end = back_edge + (vnear - vslow)*1u + 10n
let run_end = rise_end + 25u
let last = run_end - 0.1u
alter @vin[pwl] = [ 0 $&vnear $&fall_start $&vnear $&at_edge $&vslow $&at_bottom $&vlow $&rise_start $&vlow $&back_edge $&vslow $&rise_end $&vnear ]

* 20 ns largest step, below the sequencer's output delay
tran 5n $&run_end 0 20n
wrdata brownout.txt v(vout) v(vin) v(pg) v(bok)

meas tran vin_bottom min v(vin)
meas tran vin_end find v(vin) at=$&last
if (abs(vin_bottom - vlow) gt 0.01)
  echo "vin never reached the bottom of the brown-out"
  quit 1
end
if (abs(vin_end - vnear) gt 0.01)
  echo "vin did not return to its corner supply"
  quit 1
end
.endc
.end
