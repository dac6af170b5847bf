blevreg model, loop gain at the pass gate, double injection
.include @CORNER@
.include @PARAMETERS@

vin vin 0 {vdd}
xreg vin vout 0 gate_drive gate_pass blevreg_model
iload vout 0 0
vprobe gate_pass gate_drive dc 0 ac 1
iprobe 0 gate_pass dc 0 ac 0
.nodeset v(vout)=1.8

.control
pre_osdi @OSDI@
foreach load @LOADS@
  alter iload dc = $load
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 10 1g
  let va = v(gate_drive)
  let vb = v(gate_pass)
  set first = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 10 1g
  let ia = i(vprobe)
  let tv = -{$first}.va/{$first}.vb
  let ti = ia/(1 - ia)
  let t = (tv*ti - 1)/(tv + ti + 2)
  wrdata model_loop$load t
end
.endc
.end
