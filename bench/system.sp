blevreg whole regulator with its sequencer, wake-up and load plateaus
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include sequencer.inc
.include common_sequenced.inc

* SUPPLIES
vaon vaon 0 {vaon}
vin vin 0 {vdd}

* pd falls at 2 us and rises again at 62 us, so cmp must follow both ways
vpd pdsrc 0 pwl(0 {vaon} 2u {vaon} 2.005u 0 62u 0 62.005u {vaon})

* LOAD PLATEAUS, 100 ns EDGES
* The first plateau starts 20 us after the release, the wake-up allowance.
* 0 mA to 30 us, 1 mA to 40 us, 10 mA to 50 us, 0.1 mA to 62 us
vload vout load 0
iload load 0 pwl(0 0 30u 0 30.1u 1m 40u 1m 40.1u 10m 50u 10m 50.1u 0.1m 66u 0.1m)

.control
* 20 ns largest step, below the sequencer's output delay
tran 5n 66u 0 20n
meas tran vout_end find v(vout) at=61.9u
wrdata system.txt v(vout) v(pg) v(cmp)
wrdata system_plot.txt v(vout) v(pg) i(vload)
.endc
.end
