IVERILOG ?= iverilog
PYTHON ?= python3
# the layout needs the klayout module, which $(PYTHON_EXE) has on the build machine
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
SYSTEM_RUN = build/signoff/blevreg.sim.system/spec/system/$(CORNER)

.PHONY: all rtl netlist layout logic system model flow test pytest signoff crossings datasheet mismatch300 wakeup300 record clean

all: system

rtl: build/blevreg_seq.vvp

# the drawn core's schematic in one file, leaves first, for LVS and its own sign-off
CORE_LEAVES = circuit/blevreg_bias.spice circuit/blevreg_ota.spice circuit/blevreg_buffer.spice circuit/blevreg_divider.spice

netlist: build/netlist/blevreg_core.spice

build/netlist/blevreg_core.spice: $(CORE_LEAVES) circuit/blevreg_core.spice
	mkdir -p build/netlist
	cat $^ > $@

# the drawn core, generated from layout/core.py
layout: build/gds/blevreg_core.gds

build/gds/blevreg_core.gds: layout/core.py layout/devices.py
	$(PYTHON_EXE) layout/core.py

build/blevreg_seq.vvp: rtl/blevreg_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# the sequencer's testbench and reset test in Icarus
logic:
	IVERILOG=$(IVERILOG) bash scripts/logic.sh

# whole regulator waking and stepping its load, with a plot of vout, pg and the load
system: rtl netlist layout
	$(SIGNOFF) sim signoff/blevreg.toml system --corner $(CORNER)
	$(PYTHON) scripts/plot_system.py $(SYSTEM_RUN)/system_plot.txt build/system_$(CORNER).png \
		--title "blevreg system bench, $(CORNER)"

# the Verilog-A model against the transistors at one corner, and its load record
model: rtl netlist layout
	$(SIGNOFF) sim signoff/blevreg.toml model --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ except the included limits, side by side, each log printed whole,
# then the time of each configuration, check, bench and fault
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl netlist layout
	@mkdir -p build/logs; rm -f build/logs/*.status build/logs/*.seconds
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( begin=$$(date +%s); $(SIGNOFF) run $$config -j $$(nproc) > build/logs/$$name.log 2>&1; \
		  echo $$? > build/logs/$$name.status; echo $$(( $$(date +%s) - begin )) > build/logs/$$name.seconds ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); cat build/logs/$$name.log; \
		if [ "$$(cat build/logs/$$name.status 2>/dev/null)" != 0 ]; then status=1; fi; \
	done; \
	$(PYTHON) scripts/run_times.py $(CONFIGS) || status=1; \
	exit $$status

clean:
	rm -rf build

# the blocks' shortest benches at the crossings of the ranges, outside CI (doc/crossings.rst)
crossings: rtl netlist layout
	$(SIGNOFF) sim signoff/crossings/crossings.toml regulation load_step loop buffer ota startup shifters pgcomp \
		-j $$(nproc) --out build/signoff/crossings

# the sequencer through the kit's stock OpenROAD flow, with its setup and hold slack and violations
flow:
	bash flow/run.sh

# the datasheet's plots from the extracted core at every corner, and the layout picture
DATASHEET_RUNS = build/signoff/datasheet
datasheet: rtl netlist layout
	$(SIGNOFF) sim signoff/blevreg.toml load_step wakeup psrr loop line_step short --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 \
		-j $$(nproc) --out $(DATASHEET_RUNS) || echo "signoff sim reported missed rows or a failed run; every plot below needs its run's file"
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUNS)/spec doc/datasheet --commit $$(git rev-parse --short HEAD)
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/blevreg_core.gds doc/layout.png

# longer sweeps, outside CI; their last results are recorded in doc/sweeps.rst
mismatch300: rtl netlist layout
	$(SIGNOFF) sim signoff/blevreg.toml regulation --corner $(CORNER) --samples 300 -j $$(nproc) \
		--out build/signoff/mismatch300

# the whole macro's wake-up with 300 mismatch samples at ss_cold, 5.5 V (doc/sweeps.rst)
wakeup300: rtl netlist layout
	$(SIGNOFF) sim signoff/sweeps/wakeup300.toml wakeup --samples 300 -j $$(nproc) --out build/signoff/wakeup300

# the model under a 10 ms load record at tt (doc/sweeps.rst)
record: rtl netlist layout
	BLEVREG_RECORD_S=10e-3 $(SIGNOFF) sim signoff/blevreg.toml model --corner tt --out build/signoff/record
