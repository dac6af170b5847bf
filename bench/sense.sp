blevreg sense copy over pass current, DC gate sweep
vin vin 0 {vdd}
vdrain vout 0 1.8
vsense isense 0 1.0
xpass vin gate vout isense isl blevreg_pass
* the limiter holds its copy at vout
vlim isl 0 1.8

* the gate is swept by its source-gate voltage, from off to fully on at the lowest vin
vsg vin gate 0.3

.control
dc vsg 0.3 2.2 5m
wrdata sense.txt i(vdrain) i(vsense)
.endc
.end
