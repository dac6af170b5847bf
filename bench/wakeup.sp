blevreg wake-up from power-down release, then a load step after power-good
.include ../circuit/blevreg_core.spice
.include ../circuit/blevreg.spice
.include sequencer.inc
.include common_sequenced.inc
.param load_ma=0 load_step=0

* SUPPLIES
vaon vaon 0 {vaon}
vin vin 0 {vdd}

* release at 2 us
vpd pdsrc 0 pwl(0 {vaon} 2u {vaon} 2.005u 0)
* resistive load, 1.8 V over load_ma
rload vout 0 {load_ma > 0 ? 1.8/(load_ma*1m) : 1g}

* LOAD STEP AFTER POWER-GOOD, WITH load_step=1
* pg's rise time differs by corner, so pg itself starts the load: 0.1 mA as it
* rises, 4.9 mA more 1.1 us later, each with a 100 ns edge. The 0.1 us beyond 1 us
* keeps the measured delay clear of its lower limit. Bench stimulus only.
* The step cuts the wake-up short, so the wake-up figures come from the runs without it.
vstep_flag step_flag 0 {load_step}
rstep_flag step_flag 0 1meg
apg_seen [pg] [pg_seen] pg_sense
.model pg_sense adc_bridge in_low={0.5*vaon} in_high={0.5*vaon} rise_delay=1n fall_delay=1n
astep_delay pg_seen step_on step_delay
.model step_delay d_buffer rise_delay=1.1u fall_delay=1n
aload_ctl [pg_seen step_on] [base_ctl step_ctl] load_edge
.model load_edge dac_bridge out_low=0 out_high=1 t_rise=100n t_fall=100n
gbase vout 0 base_ctl 0 {0.1m*load_step}
gstep vout 0 step_ctl 0 {4.9m*load_step}

.control
* 20 ns largest step, below the sequencer's output delay
tran 5n 30u 0 20n
let stepped = v(step_flag)[0]
if stepped gt 0.5
  wrdata wakeup_step.txt v(vout) v(pg) v(ss_rel) v(step_ctl)
else
  wrdata wakeup.txt v(vout) v(pg) v(ss_rel)
end
.endc
.end
