Regulator model
===============

model/blevreg.va is a behavioural model of the regulator for OpenVAF. It
stands for the pass device, the error amplifier with its adaptive tails, the
current buffer, the follower, the dip detector and the 1 nF output, each as a
large-signal current law, so that a load step drives it through weak and
moderate inversion as it drives the transistors. It is continuous-time only,
because OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly.

The model bench (``python3 -m model.bench``, run by signoff once a corner)
takes every parameter it can from block simulations of the same netlist at the
same corner, runs the 0.1 to 5 mA step of the load-step testbench on the
transistors and on the model, and then drives the model with a 1 ms
pseudo-random core load record.

Equations
---------

Currents are in the EKV form F(v) = ln(1 + exp(v/2))^2 with v in units of
n UT.

- **Pass device.** I = Is (F((VSG - VT0)/(n UT)) - F(((VSG - VT0)/n - VSD)/UT))
  (1 + lambda abs(VSD)). The sense current is the sense ratio times I. The gate
  has Cgs to vin and Cgd to vout.
- **Output.** C_L dvout/dt = I - I_load - vout/R_div.
- **Adaptive tails.** Each pair steers s = tanh((beta vout - vref)/(2 n_pair
  UT)). Its difference detector feeds the share e = ((2 + d)|s| - d)/2 of the
  tail to the other tail (d = 0.3, the detectors' 30% large copies), so the
  tail is T = Ib/(1 - K e), bounded at Ib/(1 - K), with Ib = Ib0 + a_t I_sense.
  A soft limit T_max stands for the mirrors running out of headroom at large
  sense currents. The two pairs deliver 2 T s into ea.
- **Current buffer.** A standing current I_cb = I_cb0 + a_cb I_sense flows from
  vin into ea, through the common-gate device (an EKV law of the node x) and
  out of x. Cc couples vout into x, so a falling vout pulls current out of ea
  at once.
- **Follower.** The gate is pulled up by the floor current plus a boost copy
  (K_f T + I_f0 + a_f I_sense, lagged by 200 ns) and pulled down by the
  follower, an EKV device from the gate to ea with the pass device's own
  slope and threshold and a tenth of its specific current.
- **Dip detector.** Cd couples vout into the detector node. The common-gate
  device and the sink diode are EKV devices that carry the rest current each,
  so the node's fall raises the detector current exponentially and its rise
  returns the charge. The turn-around mirror is a diode node with its own
  capacitance, and a copy of M = 10 pulls the gate down.
- **Supply path.** ea has capacitance to vss and 0.4 pF to vin, the follower
  and pull-up currents are referred to vin, and the pass device sees VSG and
  VSD, so vin ripple reaches vout through the same paths as in the circuit.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameters
     - Source
   * - is_pass, n_pass, vt0_pass
     - EKV fit (least squares in ln I, 1 uA to 20 mA) of a DC sweep of
       blevreg_pass at VSD = vin - 1.8 V
   * - lambda_pass
     - the same sweep at vout = 1.5 V
   * - sense_ratio
     - the sense current over the pass current in that sweep, sense drain at
       1.0 V, above 10 uA
   * - cgs_pass, cgd_pass
     - gate admittance at 1 MHz, mean over the VSG of 0.1 to 5 mA
   * - cload; cc, cd and the 0.4 pF ea capacitor
     - the output capacitor's admittance; the others scaled with it
   * - tail_fix, tail_share, k_boost, n_pair, tail_max
     - the OTA with its bias and buffer, at 0 and 50 uA of sense current and
       0, 30 and 400 mV of error (one operating point each)
   * - cb_fix, cb_share, i_floor, fol_fix, fol_share, i_det
     - the same operating points
   * - cea
     - bisected so that the model's loop crosses 0 dB where the transistors'
       loop does at 0.1 mA, the load step's starting load (loop testbench,
       opened at the pass gate)
   * - is_cas, n_cas, is_det, n_det, cm_det, cx, cds, K_f = 7, M = 10, 200 ns
     - the circuit's sizes and ratios, not extracted

The bench prints the main parameters as ``param_*`` figures with the
crossings at 0.1, 1 and 5 mA of both, so a change in the circuit shows as a
change in a figure.

Model against the transistors
-----------------------------

.. list-table:: Undershoot of the 0.1 to 5 mA step, 100 ns edges, and supply rejection at 100 kHz, 5 mA, 3.3 V
   :header-rows: 1

   * - Corner
     - Transistors (mV)
     - Model (mV)
     - Error (%)
     - PSRR, transistors (dB)
     - PSRR, model (dB)
   * - tt
     - 195.67
     - 196.25
     - 0.29
     - 37.73
     - 30.73
   * - ss_cold
     - 166.64
     - 164.23
     - 1.45
     - 37.40
     - 31.49
   * - ss_hot
     - 230.97
     - 231.95
     - 0.43
     - 36.27
     - 28.83
   * - ff_cold
     - 147.13
     - 153.02
     - 4.00
     - 38.92
     - 32.57
   * - ff_hot
     - 203.94
     - 221.12
     - 8.42
     - 35.97
     - 29.38

The transistors are the drawn core as extracted, with the pass device, the
comparator and the shifters as schematics. The undershoot columns come from
``signoff sim build/model_try.toml model --corner CORNER``, where
build/model_try.toml is signoff/blevreg.toml with the model bench added as
below. tt was run at dfff479 and again at 91495c4 with the same figures, and
the other corners at 1d1f265 to 91495c4, which differ only in the supply
voltage of the model's supply-rejection deck and in running the simulations
one at a time. The model's supply rejection
is model/decks/model_psrr.sp of bb1f2d0 run on the parameters that the bench
wrote at each corner (its own figure at tt). The transistors' supply rejection
is ``signoff sim signoff/blevreg.toml psrr --corner CORNER`` at 1d1f265.

.. code-block:: toml

   [[bench]]
   name = "model"
   command = "python3 -m model.bench"
   cell = ["blevreg_core", "blevreg_pass", "blevreg_pgcomp", "blevreg_lsup", "blevreg_lsdown"]

Third cut
---------

With the fast nodes drawn as one group, the bias hold capacitors and the split
standing current, the fit at 5 mA stopped serving. The held common-gate bias
lowers the transistors' crossing at 5 mA for the same r, the fit answered with
0.97 pF on ea, and the model read 230.1 mV against 184.7 mV on the transistors
at ss_hot (24.6%; ``signoff sim signoff/blevreg.toml model --corner ss_hot``
on commit 25ee616 with a 0.1 ms record). The model then carries about half the
drawn r (the pole table of the design notes reads 2.3 to 2.4). The fit now
takes the crossing at 0.1 mA, where the step starts, and the drawn 13 um ea
capacitor (0.35 pF) in place of the 14 um one. The same runs at all five
corners on commit fb8b52f's model and 28daff4's circuit read an error of 8.3
(ss_hot) to 15.2% (ff_hot): tt 152.5 against 166.2 mV, ss_cold 132.8 against
146.1, ss_hot 184.7 against 200.0, ff_cold 113.1 against 126.8 and ff_hot
159.1 against 183.3 mV, the model pessimistic at every corner. Fitted at 0.1 mA
it crosses high at 1 and 5 mA (at ss_hot about 7 against 5 MHz and 23 against
12 MHz on the probed copy), so the model's loop margins are not a guide to
the transistors' in this cut. The table below is the second cut's.

The loop crossings show where the model is thinner than the circuit. In the
second cut ea's capacitance was set at 5 mA, where both cross at 12 to 16 MHz, and the model
then crosses 20 to 35% low at 0.1 and 1 mA at every corner (tt: 0.61 against
0.84 MHz and 4.5 against 6.3 MHz). At tt its phase margin is about 90 degrees
at 0.1, 1 and 5 mA, against 91, 66 and 56 degrees for the transistors, because
it carries no pole beyond the gate, the current buffer and the detector
mirror. The margins were read at tt alone.

The model is 6 to 7 dB pessimistic on supply rejection at every corner. The
split of ea's capacitance between vss and vin is not extracted, and it sets
the figure: with 0.4 pF of the fitted capacitance moved from vss to vin, tt
reads 35.7 dB and 16.3 dB at 1 MHz (transistors 37.7 and 12.0 dB).

Load record
-----------

The record is generated in the bench from a fixed seed (model/record.py). The
core clock hops every 20 us to a frequency between 20 and 50 MHz, or is gated
for the segment (one segment in five). Each clock cycle draws a triangular
pulse that peaks a quarter period after the edge and returns to the 0.1 mA
floor at 0.6 of the period. Its height is 0.1 mA plus 9.9 mA times the
Hamming distance between the previous and the next random state byte over 8,
so it spans 0.1 to 10 mA, and the mean is 1.33 mA. It runs for 1.05 ms, and
the statistics skip the first 50 us. The file is written to the run folder and
read by ngspice's filesource, because a PWL source of 82,000 corners searched
its corners from the start at every step and took over ten minutes.

.. list-table:: Output ripple over the load record, model
   :header-rows: 1

   * - Corner
     - RMS (mV)
     - Peak to peak (mV)
     - 99.9th percentile of abs(vout - mean) (mV)
   * - tt
     - 19.50
     - 288.28
     - 118.74
   * - ss_cold
     - 17.09
     - 251.61
     - 103.50
   * - ss_hot
     - 21.70
     - 327.66
     - 140.89
   * - ff_cold
     - 18.14
     - 252.72
     - 99.17
   * - ff_hot
     - 22.30
     - 325.94
     - 136.29

Same runs as the undershoot table. These are stretch figures with no limit in
the specification.

Planted fault
-------------

tests/faults/sense_copy_doubled.patch draws the sense copy as two 20 um
fingers (w = 40 um), a 1:100 copy in place of 1:200. Every load-following bias
doubles, and the transistors' undershoot improves (184.9 mV against 195.7 mV
at tt), so the undershoot row cannot catch it. The model bench reads it in its
sense-ratio figure.

.. list-table:: Model bench at tt, ``signoff sim build/model_try.toml model --corner tt``
   :header-rows: 1

   * - Figure
     - Clean (dfff479)
     - With the patch (91495c4)
   * - sense_ratio
     - 0.005597
     - 0.011194
   * - undershoot_err_pct
     - 0.29
     - 11.27
   * - undershoot_transistors_mv
     - 195.67
     - 184.88

The row that catches it holds the sense ratio to the design's 1/200 within
25% (0.004 to 0.00625). The clean circuit reads 0.00539 to 0.00568 at the five
corners, above 1/200 because the sense drain sits about 0.8 V lower than the
pass drain and lambda is about 0.2/V. The model agreement row alone would not
catch it (11.3% against 20%).

The model bench no longer holds the row. Under the fault its loop decks ran
12.5 to more than 25 minutes a corner (against about 2 minutes clean), and on
a clean clone the faulted bench gave no value at ff_cold within its time-out,
which failed the sign-off. The sense_ratio row now reads the sense bench
(bench/sense.sp), a DC sweep of the pass device's gate with vout at 1.8 V and
the sense drain at 1.0 V, whose median above 10 uA of pass current is the same
figure as the model bench's (0.005597 at tt). Both sense-copy faults rerun that
bench, about 2 s a corner. The model bench still fits its own ratio for the
model's parameters.

tests/faults/sense_copy_halved.patch makes the opposite slip: two fingers
with w = 10 um, the finger width written where the kit takes the total, so
the copy is 10 um and 1:400. The circuit still regulates at every corner and
the model bench read a sense ratio of 0.0028 to 0.0029, outside the row at all
five corners (``signoff sim signoff/blevreg.toml model`` on a patched copy of
the tree of commit e446e32 with the 3 us load step; model agreement 2.8 to
10.5%). The sense bench reads 0.0027977 to 0.0029363 under this patch and
0.010765 to 0.011362 under the doubled one, at the five corners (sign-off of
the sense_ratio row alone on patched copies of commit 421924c).

Gaps
----

- The parameters in the last row of the parameter table are the circuit's own
  sizes and ratios, not extracted, so a change to the common-gate device, the
  detector or the follower's boost mirror reaches the model only through the
  ea capacitance fit.
- The model's output stands at vref/beta (1.799 V), with no offset, while the
  transistors stand at 1.788 to 1.799 V at 5 mA in the supply-rejection
  testbench.
- The bench runs the transistor load step in a second process beside its
  block simulations, and the load step now starts 3 us into its run instead
  of 10 us. One corner took 160 to 210 s in CI on commit 342f789, before the
  second process.
