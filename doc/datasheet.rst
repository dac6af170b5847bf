blevreg datasheet
=================

blevreg is a low-dropout regulator hard macro for SKY130. It supplies 1.8 V at
0 to 10 mA from a 3.0 to 5.5 V supply with no external capacitor, and its only
load capacitance is the 1 nF of on-chip decoupling of the core it feeds. The
error amplifier is adaptively biased: two PMOS pairs whose tails are boosted by
cross-fed mirrors of gain K = 0.9, so the tail current rises with the error
toward a bounded tenfold while the quiescent current stays small. Compensation
is a 1.6 pF capacitor from vout into a common-gate current buffer, and a
class-B dip detector couples fast output falls onto the pass gate.

A wake-up sequencer on the always-on 1.8 V domain enables the bias, releases
the soft start once the bias is good, and raises power-good after the
comparator has held high for 8 clocks.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Function
   * - vin, vss
     - 3.0 to 5.5 V
     - supply
     - external supply and ground
   * - vout
     - 1.8 V
     - output
     - regulated rail, 1 nF on-chip load
   * - vref
     - 1.2 V
     - input
     - reference, 10 kohm source impedance, no load in power-down
   * - vaon
     - 1.8 V
     - supply
     - always-on supply of the sequencer and level shifters
   * - en, ss_rel
     - vaon
     - input
     - enable and soft-start release, from the sequencer
   * - cmp, bok
     - vaon
     - output
     - power-good comparator and bias good, to the sequencer
   * - lim
     - vaon
     - output
     - high while the current limiter holds the pass current, to the SoC
   * - trim0 to trim2
     - vaon
     - input
     - static trim code, typical code 100

The sequencer (rtl/blevreg_seq.sv) is placed and routed separately on the
always-on domain.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 4 MHz clock
   * - rst_n
     - input
     - reset, active low
   * - pd
     - input
     - power-down, active high
   * - bok, cmp
     - input
     - from the regulator, each through a two-flop synchroniser
   * - en, ss_rel
     - output
     - to the regulator
   * - pg
     - output
     - power-good

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vin
     - 3.0 to 5.5 V
   * - Supply edge
     - 1 V/us or slower, anywhere in the vin range
   * - Always-on supply vaon
     - 1.6 to 1.95 V
   * - Temperature
     - -25 to 85 C
   * - Load current
     - 0 to 10 mA, edges of 100 ns or slower
   * - Load capacitance
     - 1 nF (cap_mim_m3_1), no external capacitor
   * - Reference
     - 1.2 V through 10 kohm

The sign-off corners are tt (3.3 V, 27 C), ss_cold and ss_hot (3.0 V, -25 and
85 C, high resistors and capacitors) and ff_cold and ff_hot (5.5 V, -25 and
85 C, low resistors and capacitors). The crossings that these leave out are
in doc/crossings.rst.

Figures
-------

Each row of the specification and each project row, with its limit, its value
at tt, its worst value and where, and the netlist it came from. "Extracted
core" rows simulate the whole regulator with the drawn core from its Magic
extraction and the pass device, comparator and shifters as schematics.
"Schematic (block alone)" rows judge one block in its own bench. Model rows
come from the Verilog-A model with parameters taken at the same corner.

.. include:: datasheet_figures.rst

The drawn core's own configuration, signoff/blevreg_core.toml, passes
KLayout's and Magic's DRC, LVS and extraction in the same CI run, and judges
undershoot_extracted on the extracted core, with the same figures as the
undershoot row above.

Rows that are missed stand in signoff/pending with their reasons and
measured worst figures. The attempts made on rows that missed are recorded in
doc/attempts/, one file a row.

Curves
------

Made by scripts/datasheet_plots.py, which names the commit of its runs in
each title. The pictures below were drawn from the bench folders of CI's
sign-off run on commit 8879ab4, at every corner. Each curve shows tt and the
run that gave the worst figure of each of its rows, named in the legend.

.. image:: datasheet/load_step.png
.. image:: datasheet/wakeup.png

The output does not follow the soft start from its first microsecond. For
1.2 to 2.6 us after ss_rel (tt, ss_hot and ff_cold, 0 and 10 mA) the OTA
slews ea from the clamp down to where the pass device conducts, while ref_ss
rises. vout then catches up with ref_ss, charging the 1 nF load at 0.7 to
3.9 mA on top of the resistive load, reaches 1.4 V 0.3 to 1.9 us later, and
follows the last part of the soft start to 1.8 V (wakeup bench, the runs of
``make datasheet`` on commit caa5fb4, before the third cut). No row limits
this inrush. The overshoot and settling rows do.

.. image:: datasheet/psrr.png
.. image:: datasheet/loop.png

The loop is opened at the pass gate and read at 0, 0.1, 1, 5 and 10 mA. The
gain margin is lowest at 1 mA at every corner, where the current buffer's
pole sits less than twice above the crossing (design notes, "Loop and fast
paths, third cut").

.. image:: datasheet/line_step.png

The supply steps from its corner value to the other end of the 3.0 to 5.5 V
range and back at 1 V/us, the fastest edge stated above, with 5 mA of load.
The line_step bench wakes the regulator through its sequencer first. The
bias-good flag and pg hold through both edges at every corner, but at the
slow and cold corner the fall to 3.0 V takes the output to 1.704 V, below its
3% band, because the bias currents sag while the supply falls (line_step_low,
design notes, "Supply edges"). Supply edges of that speed are not yet covered
at that corner.

.. image:: datasheet/short.png

Current limit
-------------

The pass current is limited to 22 to 33 mA. The table gives the short bench
(vout to vss through 50 mohm for 20 us, no load, static enables), the
overload bench (15 ohm for 20 us after a wake-up through the sequencer) and
the edge bench (a load ramped through the limit with vout at its set point),
all from CI's sign-off run on commit 8879ab4, extracted core. The limit is
the supply current from 2 us after the fault to its end, and it holds within
1.1% peak to peak at every corner. In the first 2 us the supply current
peaks at 0.37 to 1.19 A before the limiter takes over, and no row bounds
that peak. After the fault vout returns through the soft start and stays
below 1.88 V. lim is high from 2 us after the fault's start to its end, and
low after it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Short, mA
     - First 2 us peak, mA
     - Return, us
     - Return peak, V
     - Overload, vout held, V
     - Overload return, us
     - Edge, mA
   * - tt, 3.3 V, 27 C
     - 26.3
     - 553
     - 7.8
     - 1.862
     - 0.37
     - 7.6
     - 28.6
   * - ss_cold, 3.0 V, -25 C
     - 22.0 to 22.1
     - 491
     - 9.5
     - 1.867
     - 0.31
     - 9.6
     - 25.9
   * - ss_hot, 3.0 V, 85 C
     - 27.0
     - 367
     - 11.3
     - 1.876
     - see note
     - 11.1
     - 29.3
   * - ff_cold, 5.5 V, -25 C
     - 26.4 to 26.7
     - 1188
     - 4.2
     - 1.805
     - see note
     - 4.2
     - 25.7
   * - ff_hot, 5.5 V, 85 C
     - 32.5 to 32.6
     - 747
     - 4.2
     - 1.815
     - 0.45
     - 4.1
     - 30.2

The overload's vout while limited was read at tt, ss_cold and ff_hot only.
Before the limit, the same short drew 0.93 A at ff_hot (5 W in the pass
device) and 54 mA at ss_cold, and vout rose to 4.50 and 2.00 V when it ended
(extracted core, design review E3). The limiter draws 2.2 uA at tt at rest
and under 1 nA in power-down.

.. image:: layout.png

Area
----

The drawn core (OTA, bias, buffer and divider) is 647 by 332 um, 214,882 um2 (sign-off run of 8879ab4).
The rest of the macro is an estimate. The 1 nF load capacitor as
cap_mim_m3_1 (500 by 1000 um) is 0.50 mm2 on met3 and met4, and can lie over
the core and the pass device. The pass device (4000/0.5 um in 200 fingers) is
about 6,600 um2, and the comparator and four level shifters about 3,000 um2.
The macro is therefore about 0.50 mm2 with the capacitor placed over the
active area, and about 0.70 mm2 with everything side by side.
