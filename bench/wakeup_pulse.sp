blevreg wake-up after a short power-down pulse
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include sequencer.inc
.include common_sequenced.inc
.param load_ma=0

* SUPPLIES
vaon vaon 0 {vaon}
vin vin 0 {vdd}

* first release at 2 us, then pd high from 22 to 23 us
vpd pdsrc 0 pwl(0 {vaon} 2u {vaon} 2.005u 0 22u 0 22.005u {vaon} 23u {vaon} 23.005u 0)
rload vout 0 {load_ma > 0 ? 1.8/(load_ma*1m) : 1g}

.control
* 20 ns largest step, below the sequencer's output delay
tran 5n 46u 0 20n
wrdata wakeup.txt v(vout) v(pg) v(ss_rel)
.endc
.end
