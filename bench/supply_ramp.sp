blevreg supply arriving while enabled
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include sequencer.inc
.include common_sequenced.inc

* SUPPLIES
* vaon rises before the reset release, so the down-shifters reach their state by a
* transient. From an operating point with vin at 0 their latches may sit either way.
vaon vaon 0 pwl(0 0 0.2u {vaon})
* pd low from the start, vin ramps from 0 in 5 us
vin vin 0 pwl(0 0 1u 0 6u {vdd})
vpd pdsrc 0 0

.control
* 20 ns largest step, below the sequencer's output delay
tran 5n 30u 0 20n
meas tran vout_peak max v(vout)
meas tran vout_end find v(vout) at=30u
meas tran pg_end find v(pg) at=30u
meas tran bok_start max v(bok) from=0.2u to=1u
.endc
.end
