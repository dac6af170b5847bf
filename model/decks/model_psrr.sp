blevreg model, supply rejection at 5 mA
.include @CORNER@
.include @PARAMETERS@

* at 3.3 V, where the specification sets the supply rejection
vin vin 0 dc 3.3 ac 1
xreg vin vout 0 gate gate blevreg_model
iload vout 0 5m
.nodeset v(vout)=1.8

.control
pre_osdi @OSDI@
ac dec 20 1k 10meg
wrdata model_psrr.txt v(vout) v(gate) v(vin)
.endc
.end
