blevreg pass device, DC sweep and gate capacitance
.include @HEADER@
.include @NETLIST@

vin vin 0 {vdd}
vgate gate 0 {vdd}
vdrain vout 0 1.8
vsense isense 0 @VSENSE@
xpass vin gate vout isense isl blevreg_pass
vlim isl 0 1.8

* the output capacitor, for the corner's MIM capacitance per area
vcap cap 0 dc 1.8 ac 0
xcload cap 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=1000

.control
* SWEEPS AT TWO DRAIN VOLTAGES
dc vgate @GATE_HIGH@ @GATE_LOW@ -5m
wrdata pass_1v8.txt i(vdrain) i(vsense)
alter vdrain dc = 1.5
dc vgate @GATE_HIGH@ @GATE_LOW@ -5m
wrdata pass_1v5.txt i(vdrain) i(vsense)
alter vdrain dc = 1.8

* GATE CAPACITANCE, total and to the drain, at 1 MHz
foreach vsg @CAP_VSG@
  let gate_level = @VDD@ - $vsg
  alter vgate dc = gate_level
  alter vgate ac = 1
  ac lin 1 1meg 1meg
  let cgate = -imag(i(vgate))/(2*pi*1e6)
  let cdrain = imag(i(vdrain))/(2*pi*1e6)
  echo "gate_cap $vsg $&cgate $&cdrain"
end
alter vgate ac = 0
alter vcap ac = 1
ac lin 1 1meg 1meg
let cload = -imag(i(vcap))/(2*pi*1e6)
echo "load_cap $&cload"
.endc
.end
