blevreg loop gain at the pass gate, double injection
.include ../circuit/blevreg_core.spice

* SUPPLIES AND REFERENCE
vin vin 0 dc {vdd}
vaon vaon 0 {vaon}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 10k

* TRIM CODE 100
rt2 trim2 vaon 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* REGULATOR
* The instances of blevreg, with the wire from the buffer to the pass gate opened for the probe.
xls_en vin vaon 0 vaon en_h en_hb blevreg_lsup
xls_ss vin vaon 0 vaon ss_h ss_hb blevreg_lsup
xcore vin 0 vref vout gate_drive isense pgtap ib_cmp ib_lim lim_g bok_h en_h en_hb ss_h ss_hb trim0 trim1 trim2 blevreg_core
xpass vin gate_pass vout isense isl blevreg_pass
xilim vin 0 vout isl lim_g ib_lim en_h en_hb lim_h blevreg_ilim
xpgcomp vin 0 pgtap vref ib_cmp en_h en_hb cmp_h blevreg_pgcomp
cbok bok_h 0 5f
clim lim_h 0 5f
ccmp cmp_h 0 5f
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=1000
iload vout 0 0

* PROBE
* series source from the buffer to the pass gate, shunt source into the pass gate
vprobe gate_pass gate_drive dc 0 ac 1
iprobe 0 gate_pass dc 0 ac 0

* The shifters are latches: set them enabled so the operating point cannot settle in the off state.
.nodeset v(en_h)={vdd} v(en_hb)=0 v(ss_h)={vdd} v(ss_hb)=0 v(vout)=1.8

.control
* Newton, gmin and source stepping fail at most points of this circuit, and ngspice's 10 us
* transient fallback leaves the 1 nF output still slewing, so the operating point comes from a
* 100 us transient alone. 50 and 300 us gave the same output within 0.1 mV (ff_cold, ss_hot).
* A 1 us step gave the same output within 30 uV in a third of the time (ss and ff, regulation).
optran 0 0 0 1u 100u 0
foreach load 0 1e-4 1e-3 5e-3 1e-2
  alter iload dc = $load
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 10 1g
  let va = v(gate_drive)
  let vb = v(gate_pass)
  set first = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 10 1g
  let ia = i(vprobe)
  * voltage and current return ratios, combined as in Middlebrook's double injection
  let tv = -{$first}.va/{$first}.vb
  let ti = ia/(1 - ia)
  let t = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop$load t
  op
  print v(vout) v(en_h)
end
.endc
.end
