# blevreg

blevreg is a low-dropout regulator hard macro for SKY130. It delivers a 1.8 V rail, 0 to 10 mA, to the crypto core of a secure microcontroller from an external 3.0 to 5.5 V supply over -25 to 85 C. It needs no external capacitor: the core's 1 nF of on-chip decoupling (cap_mim_m3_1) is its only load. A power-down pin and a clocked wake-up sequence on the always-on 1.8 V domain bring it up with a soft start and a power-good flag.

Its error amplifier uses adaptive biasing. Two PMOS differential pairs share the inputs, and the current difference of each pair is mirrored with gain K = 0.9 into the tail of the other, so the tail current rises with the error toward Ib/(1-K) and never latches. A 1:200 sense copy of the pass device biases the tails, the current buffer and the follower in proportion to the load, so the loop's poles follow the pass device's transconductance. Compensation is a current buffer: Cc runs from vout into the source of a common-gate device in the OTA's output branch, whose standing current follows the sense current. A class-B dip detector in the buffer (Cd from vout into a common-gate device at 0.16 uA, mirrored ten times onto the pass gate) acts within the 100 ns edge of a load step, which no linear loop stable at 10 mA can do with 1 nF.

## Block diagram

```
 vref --[10k, SoC]-----+---------------------------------------+
                       |                                       | inn
             switch, R_ss, C_ss, clamp (ss_h)                  |
                       | ref_ss                           +----v-----+
   vin ----+-----------v----------+                       | pgcomp   |--cmp_h--> lsdown --> cmp
  bias ----+  OTA: two pairs, K   |  ea  +---------+      +----^-----+
  (beta    |  current-buffer Cc   |----->| buffer  |           | inp = pgtap
  mult.,   |  vout pull-down      |      | PMOS SF |           |
  bok_h)   +---^---------^---^----+      +----+----+           |
               | fb      | isense     gate   |                 |
        +------+------+  |           +--------v--+             |
        |  divider    |  +-----------|  pass +   |<-- vin      |
        |  fb, pgtap, |<---- vout ---|  1:N sense|             |
        |  trim[2:0]  |--------------+-----------+-------------+
        +-------------+                    |
                                         vout --+-- 1 nF, load
 bok_h --> lsdown --> bok
 sequencer (SystemVerilog, vaon, 4 MHz): pd, rst_n, bok, cmp -> en, ss_rel, pg
 en, ss_rel --> lsup (x2) --> en_h/en_hb, ss_h/ss_hb (vin domain)
```

## Results

The figures below come from `signoff run signoff/blevreg.toml` in CI's fresh clone of commit 89cd4ae (the table that signoff writes to spec/table.md). Every row of the whole regulator simulates the drawn core from its Magic extraction, with the pass device, comparator and shifters as schematics; the rows of the OTA, bias, buffer and shifter benches judge those blocks alone, as schematics. The drawn core's own configuration, signoff/blevreg_core.toml, reads the same undershoot on the extracted core (195.7, 166.6, 231.0, 147.1 and 203.9 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot). Rows that are missed or not measured stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Corner | Source | Status |
| --- | --- | --- | --- | --- | --- | --- |
| Lowest output over line, load and corners | at least 1.746 | 1.7782 | V | ss_cold vdd=3.0 | extracted core | met |
| Highest output over line, load and corners | at most 1.854 | 1.8087 | V | ff_hot vdd=5.5 | extracted core | met |
| Lowest output, mean less three sigma of mismatch | at least 1.746 | 1.7242 | V | ss_cold vdd=3.0, 3sigma of 30 samples | extracted core | missed |
| Highest output, mean plus three sigma of mismatch | at most 1.854 | 1.8609 | V | ff_hot vdd=5.5, 3sigma of 30 samples | extracted core | missed |
| Whole regulator wakes, raises power-good and regulates 0 to 10 mA, typical | at most 3 | 0.36004 | % | tt | extracted core | met |
| Whole regulator wakes, raises power-good and regulates 0 to 10 mA | at most 3 | 1.2095 | % | ss_cold | extracted core | met |
| Undershoot for a 0.1 to 5 mA step with 100 ns edges | at most 200 | 230.97 | mV | ss_hot | extracted core | missed |
| Undershoot for a 0.1 to 5 mA step, stretch goal | at most 120 | 230.97 | mV | ss_hot | extracted core | missed (stretch) |
| Supply rejection at 100 kHz, 5 mA, 3.3 V | at least 26 | 35.971 | dB | ff_hot vdd=3.3 | extracted core | met |
| Supply rejection at 1 MHz, 5 mA, 3.3 V, stretch goal | at least 20 | 10.185 | dB | ss_hot vdd=3.3 | extracted core | missed (stretch) |
| Quiescent current at no load with divider, comparator and level shifters | at most 60 | 44.774 | uA | tt | extracted core | met |
| Power-down current | at most 2 | 0.021747 | uA | ff_hot | extracted core | met |
| Power-down release to output within 2% | at most 20 | 14.933 | us | ss_hot load_ma=10 | extracted core | met |
| Power-down release to power-good high | at most 20 | 15.612 | us | ss_cold load_ma=0 | extracted core | met |
| Highest output during wake-up | at most 1.9 | 1.8114 | V | ff_hot load_ma=0 | extracted core | met |
| Worst regulation-loop phase margin from 0 to 10 mA with 1 nF | at least 45 | 43.404 | deg | ff_cold | extracted core | missed |
| Adaptive tail current at full error over its quiescent value (bounded, never latched) | at least 5, at most 20 | 14.301 |  | ff_cold | schematic | met |
| Bias reaches 95% of its final current after enable or supply ramp, within the 8-clock wait | at most 2 | 3.995 | us | ff_cold | schematic | missed |
| Model undershoot against transistors, same step and corner | at most 20 |  | % |  |  | not measured |
| Self-checking sequencer bench failures | at most 0 |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  | not measured |
| Routed sequencer setup slack, slow library, 5% derate | at least 0 |  | ns |  |  | not measured |
| Routed sequencer hold slack, slow library, 5% derate | at least 0 |  | ns |  |  | not measured |
| Routed sequencer setup slack, fast library, 5% derate | at least 0 |  | ns |  |  | not measured |
| Routed sequencer hold slack, fast library, 5% derate | at least 0 |  | ns |  |  | not measured |
| Routing DRC and antenna violations of the routed sequencer | at most 0 |  |  |  |  | not measured |
| Power-good stays high across the load plateaus | at most 0 | 0 |  | tt | extracted core | met |
| Highest output across the plateaus, including the 10 to 0.1 mA release | at most 1.98 | 1.9573 | V | ss_hot | extracted core | met |
| cmp rises at wake-up and falls at power-down through the down-shifter | at least 2 | 2 |  | ss_cold | extracted core | met |
| Highest output while vin arrives with pd low | at most 1.9 | 1.8109 | V | ff_hot | extracted core | met |
| Current drawn from the vref pin in power-down | at most 0.1 | 0.00011509 | uA | ff_hot | extracted core | met |
| Release after a 1 us power-down pulse to output within 2% | at most 20 | 15.325 | us | ss_hot load_ma=10 | extracted core | met |
| Release after a 1 us power-down pulse to power-good high | at most 20 | 16.612 | us | ss_hot load_ma=0 | extracted core | met |
| Highest output during the wake-up after a 1 us power-down pulse | at most 1.9 | 1.8111 | V | ff_hot load_ma=0 | extracted core | met |
| Return below 1.854 V after the 10 to 0.1 mA release | at most 2 | 2.5265 | us | ss_hot | extracted core | missed |
| Highest output from release until the soft start | at most 0.1 | 0.0002457 | V | ss_hot load_ma=10 | extracted core | met |
| Dip of a 0.1 to 5 mA step 1 us after power-good | at most 200 | 223.98 | mV | ss_hot load_ma=0 load_step=1 | extracted core | missed |
| Regulation operating point enabled, biased and regulating (shifters, bok, vout within 10%) | at least 1 | 1 |  | tt vdd=3.0 | extracted core | met |
| Supply rejection operating point enabled, biased and regulating | at least 1 | 1 |  | tt vdd=3.3 | extracted core | met |
| Regulator enabled, biased and regulating while its idle current is taken | at least 1 | 1 |  | tt | extracted core | met |
| Regulator enabled, biased and regulating before the load step | at least 1 | 1 |  | tt | extracted core | met |
| Up-shifter output while vin arrives without vaon | at most 0.1 | 1.3067e-07 | V | ss_hot | schematic | met |
| Down-shifter output while vaon arrives without vin | at most 0.1 | 3.5127e-08 | V | ss_hot | schematic | met |
| Power-down current at every corner | at most 2 | 0.021747 | uA | ff_hot | extracted core | met |
| Power-down release to output within 2%, with room for extraction | at most 15 | 14.933 | us | ss_hot load_ma=10 | extracted core | met |
| Power-down release to power-good high, with room for extraction | at most 15 | 15.612 | us | ss_cold load_ma=0 | extracted core | missed |
| Dip detector current at rest | at most 2 | 2.9279 | uA | ff_cold | schematic | missed |
| Dip detector source node back within 20 mV of rest after vout rises by 1.8 V | at most 2 | 2.1652 | us | ss_hot | schematic | missed |
| Up-shifter delay, both edges, both outputs, at vin 5.5 V with vaon 1.6 V | at most 50 | 4.767 | ns | ss_hot | schematic | met |
| Down-shifter delay, both edges, at vin 5.5 V with vaon 1.6 V | at most 50 | 1.27 | ns | ss_cold | schematic | met |
| Up-shifter delay, both edges, both outputs, at vin 3.0 V with vaon 1.95 V | at most 50 | 5.139 | ns | ss_hot | schematic | met |
| Down-shifter delay, both edges, at vin 3.0 V with vaon 1.95 V | at most 50 | 1.299 | ns | ss_hot | schematic | met |

## Drawn core

The OTA, bias, buffer and divider are drawn by layout/core.py from layers with klayout.db. The core is 343 by 243 um (83,193 um2, figure blevreg_core.area_um2 of the sign-off run), clean in KLayout's and Magic's DRC and matched in LVS. Both OTA input pairs are common centroid with dummies, the mirrors are interleaved with end dummies, the divider string is interleaved and cut so that its segment heads keep the fb ratio, and every device group has its own guard ring. The pass device, the comparator and the level shifters stay schematic. The picture is doc/layout.png (scripts/plot_layout.py).

![Drawn core](doc/layout.png)

## Pins

| Pin | Domain | Function |
| --- | --- | --- |
| vin, vss | 3.0 to 5.5 V | external supply and ground |
| vout | 1.8 V | regulated rail, 1 nF on-chip load |
| vref | 1.2 V | reference input, 10 kohm source impedance |
| vaon | 1.8 V | always-on supply of the sequencer and shifters |
| en, ss_rel | aon in | from the sequencer |
| cmp, bok | aon out | to the sequencer |
| trim0..2 | aon in | static trim code, typical code 100 |

The sequencer (rtl/blevreg_seq.sv) has the ports clk, rst_n, pd, bok, cmp, en, ss_rel and pg. Its counts (OFF_CYCLES, BIAS_CYCLES, PG_RISE_CYCLES and PG_FALL_CYCLES) are parameters, 8 clocks each by default.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuit/ | one SPICE subcircuit a leaf block, and blevreg_core.spice and blevreg.spice, which hold only instances |
| rtl/ | the wake-up sequencer |
| bench/ | ngspice testbenches, one a figure group, the sequencer's co-simulation wrapper, and the sequencer's self-checking and reset testbenches in Icarus (bench/logic/) |
| model/ | the Verilog-A model of the regulator and its command bench |
| flow/ | the sequencer through the kit's stock OpenROAD flow (sky130hd), and the script that reads its slack and violations |
| measure/ | Python measurements that the benches run after ngspice |
| scripts/ | the logic bench's runner and the generators of the plots and the datasheet's table |
| tests/ | pytest tests of the measurements, and planted faults under tests/faults/ |
| signoff/ | the sign-off configurations (the whole regulator, and the drawn core of kind analog), the locked limits and the pending list |
| layout/ | klayout.db drawing of the core's devices, and a script of small test cells that proves them |
| doc/ | datasheet, design review table, design notes, crossing runs, longer sweeps and attempt records |

## Tools

The project needs the `signoff` command, installed on the build machine, which judges every row of the specification at its corners. It is the project's sign-off. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints. Besides signoff, the flow uses ngspice, Icarus Verilog (for the sequencer through ngspice's d_cosim and for its own testbenches), OpenVAF (the model), OpenROAD-flow-scripts under FLOW_HOME with OpenROAD and Yosys (the sequencer's flow), the SKY130 PDK under PDK_ROOT, Python 3 with numpy, pytest and matplotlib, and a Python with the klayout module ($PYTHON_EXE on the build machine) for the layout. signoff runs KLayout, Magic and netgen for the drawn core's DRC, LVS and extraction.

## Use

    make          # the whole regulator at tt: wake-up and load plateaus, plot in build/system_tt.png
    make layout   # the drawn core, build/gds/blevreg_core.gds, from layout/core.py
    make test     # the measurement tests and the whole sign-off on every configuration in signoff/
    make logic    # the sequencer's self-checking testbench and reset test in Icarus
    make flow     # the sequencer through the stock OpenROAD flow, with its slack and violations
    make datasheet    # the datasheet's curves from the extracted core at three corners
    make crossings    # the blocks' shortest benches at the crossings of the ranges (doc/crossings.rst)
    make mismatch300  # 300 mismatch samples of the regulation bench at tt (doc/sweeps.rst)

`make system CORNER=ss_hot` runs the same bench at another corner. `signoff sim signoff/blevreg.toml BENCH --corner tt` runs one bench while designing.
