blevreg model, pseudo-random core load record
.include @CORNER@
.include @PARAMETERS@

vin vin 0 {vdd}
xreg vin vout 0 gate gate blevreg_model

* LOAD RECORD, a PWL file in volts turned into amperes
arecord %v([record]) record
.model record filesource (file="@RECORD@" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
gload vout 0 record 0 1
.nodeset v(vout)=1.8

.control
pre_osdi @OSDI@
tran @STEP@ @STOP@ 0 @STEP@
linearize v(vout)
wrdata model_ripple.txt v(vout)
.endc
.end
