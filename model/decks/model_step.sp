blevreg model, load step 0.1 to 5 mA in 100 ns
.include @CORNER@
.include @PARAMETERS@

vin vin 0 {vdd}
xreg vin vout 0 gate gate blevreg_model
iload vout 0 pwl(0 0.1m 10u 0.1m 10.1u 5m)
.nodeset v(vout)=1.8

.control
pre_osdi @OSDI@
tran 1n 20u
wrdata model_step.txt v(vout)
.endc
.end
