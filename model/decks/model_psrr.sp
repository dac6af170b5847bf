blevreg model, supply rejection at 5 mA
.include @CORNER@
.include @PARAMETERS@

vin vin 0 dc {vdd} ac 1
xreg vin vout 0 gate gate blevreg_model
iload vout 0 5m
.nodeset v(vout)=1.8

.control
pre_osdi @OSDI@
ac dec 20 1k 10meg
wrdata model_psrr.txt v(vout) v(gate) v(vin)
.endc
.end
