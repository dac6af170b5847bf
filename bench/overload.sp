blevreg overload of 15 ohm on vout for 20 us after a wake-up from power-down, with its sequencer
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include sequencer.inc
.include common_sequenced.inc

* SUPPLIES
vaon vaon 0 {vaon}
vin vin 0 dc {vdd}

* release at 2 us
vpd pdsrc 0 pwl(0 {vaon} 2u {vaon} 2.005u 0)

* BENCH OVERLOAD
* 120 mA at 1.8 V, well above the limit. The switch is the bench's and closes 25 us
* after the release (pg is due within 20 us) for 20 us.
voverload overload_ctl 0 pwl(0 0 27u 0 27.001u 1 47u 1 47.001u 0)
soverload vout overload overload_ctl 0 overload_switch
.model overload_switch sw vt=0.5 vh=0.1 ron=0.05 roff=1g
roverload overload 0 15

.control
save vout vin#branch lim pg bok xdut.en_h xdut.en_hb xdut.ss_h xdut.ss_hb

* 20 ns largest step, below the sequencer's output delay
tran 5n 67u 0 20n
let isupply = -i(vin)
wrdata overload.txt v(vout) isupply v(lim) v(pg)

* STATE CHECK
* 1 only if both shifters are high, the bias is good, pg is high, vout regulates and
* lim is low in the 2 us before the overload
let supply = @vin[dc]
let logic_high = @vaon[dc]
meas tran en_h_low min v(xdut.en_h) from=25u to=27u
meas tran en_hb_high max v(xdut.en_hb) from=25u to=27u
meas tran ss_h_low min v(xdut.ss_h) from=25u to=27u
meas tran ss_hb_high max v(xdut.ss_hb) from=25u to=27u
meas tran bok_low min v(bok) from=25u to=27u
meas tran pg_low min v(pg) from=25u to=27u
meas tran vout_low min v(vout) from=25u to=27u
meas tran vout_high max v(vout) from=25u to=27u
meas tran lim_before max v(lim) from=25u to=27u
let shifted = (en_h_low gt 0.9*supply) * (en_hb_high lt 0.1*supply)
let soft_started = (ss_h_low gt 0.9*supply) * (ss_hb_high lt 0.1*supply)
let biased = bok_low gt 0.5*logic_high
let powered_good = pg_low gt 0.5*logic_high
let regulating = (vout_low gt 1.62) * (vout_high lt 1.98)
let quiet = lim_before lt 0.1*logic_high
let enabled = shifted * soft_started * biased * powered_good * regulating * quiet
print enabled
.endc
.end
