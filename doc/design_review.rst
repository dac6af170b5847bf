Design review of the plan
=========================

The plan was reviewed before any design work, by reading it against the
specification and working concrete cases by hand. Nothing was simulated for the
review. Each finding below was folded into the plan, and each has a bench or a
row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - 5 mA, 3.3 V, 100 kHz. Miller Cc from vout to ea capped the bandwidth near
       20 kHz and tied the gate to vout, so PSRR was 0.4 to 1 dB.
     - serious
     - ea and the follower are referred to vin, Cc returns through a current
       buffer, and a 1:200 sense copy of the pass device raises Ib with load.
     - psrr bench at every corner (psrr_100k row), with gate_ratio_100k printed
       beside it.
   * - R2
     - 0.1 to 5 mA in 100 ns at tt and ss_hot. With 50 pF at ea the OTA slewed
       at 0.13 to 0.25 V/us and the dip was the full pass VSG change of 230 to
       320 mV.
     - serious
     - Current-buffer injection into ea, the sense share of Ib and the boosted
       tail act ahead of the loop.
     - load_step bench at every corner (undershoot row) and the ota bench
       (ota_boost row).
   * - R3
     - Every normal load step. The comparator trips inside the allowed dip and
       pg fell on the first low sample.
     - serious
     - pg falls only after 8 consecutive low samples of the synchronised cmp,
       and at once on pd.
     - system bench (pg_held row), sequencer bench (pg_short_dip_drops), and
       the logic testbench's dips of 1.0 to 5 us (logic_failures row).
   * - R4
     - Any wake-up. The down-shifter had a complement input with no driver.
     - serious
     - blevreg_lsdown makes its own complement with an inverter on vin.
     - system bench (cmp_follows row) and the shifters bench (lsdown_powerup,
       lsup_powerup rows).
   * - R5
     - Model bench at tt. A model linearised at 5 mA gave 120 mV against the
       transistors, 48% low.
     - serious
     - The model carries an EKV fit of the pass device and the current-buffer
       injection.
     - model_agreement row, pending until the model is built.
   * - R6
     - Wake-up at tt and ss_cold, 0 and 10 mA, took 21 to 27 us.
     - serious
     - Current-buffer compensation, 20 uA minimum pass current, sense-share
       bias and a soft start of tau 1.5 us.
     - wakeup bench at every corner, 0 and 10 mA (wake_settle, wake_pg,
       wake_peak rows).
   * - R7
     - tt, 10 to 0 mA in 100 ns. vout rose about 0.4 V and stayed above
       1.854 V for 38 us.
     - serious
     - A vout pull-down fed by the pair that steers when fb is above ref_ss,
       and a follower pull-up boosted with the OTA tail (ib_fol).
     - system bench, 10 to 0.1 mA step (release_peak row, 1.98 V).
   * - R8
     - vin ramping from 0 in 5 us with pd low skipped the clamp and the soft
       start, and vout peaked at 2.6 to 3.2 V.
     - serious
     - The bias raises bok_h once its current is set and vin is above about
       2.7 V, and the sequencer waits for bok and returns to the clamp when it
       falls.
     - supply_ramp bench (ramp_peak row, 1.90 V), the sequencer bench, and the
       logic testbench's bok losses in every state (logic_failures row).
   * - R9
     - A 10 us power-down left vout at 1.72 V, pg rose while the pass was
       still held off, and a 10 mA load then pulled vout to 0 V.
     - serious
     - vout is discharged in power-down and the sequencer stays off for at
       least 8 clocks.
     - wakeup_pulse bench, a 1 us pd pulse before the release (wake_pulse_*
       rows), and the logic testbench's 2-clock pd pulse in every state.
   * - R10
     - pd high. The clamp loaded vref through R_ss, drawing about 3 uA and
       pulling the pin 29 mV low.
     - minor
     - A switch between vref and R_ss opens while the clamp holds.
     - powerdown bench (vref_load_pd row, 0.1 uA).

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms from its sign-off run at
every corner, with a few single-bench runs to confirm a cause. The loop findings
changed the plan's loop section, and the second plan was read again (R11 on).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - C1
     - Every corner. The loop deck included the regulator twice, so ngspice
       stopped on an unknown subcircuit under an old pending reason.
     - serious
     - The loop deck stands alone and reads 0, 0.1, 1, 5 and 10 mA.
     - loop bench (loop_phase_margin row).
   * - C2
     - pd high, ss_cold. The cascode gate floated to 0.35 to 0.49 V and the ea
       clamp conducted from ea, 13.3 uA in power-down.
     - serious
     - Every bias and mirror node of the OTA is held at a rail in power-down,
       and the clamp stack is off.
     - powerdown bench at every corner (ipd_every_corner row).
   * - C3
     - Wake-up, every corner. en released the gate before the OTA was biased,
       and vout rose to 0.33 to 1.56 V before ss_rel.
     - serious
     - The OTA holds ea at vin until ss_h, so the follower holds the gate.
     - wakeup bench (wake_pre_soft_start row, 0.1 V, both loads).
   * - C4
     - ota bench at 3.3 and 5.5 V. Channel-length modulation lifted K to about
       0.95 and 1, a boost of 19 and 74.
     - serious
     - The cross-fed mirrors and the detector sinks are cascoded.
     - ota bench (ota_boost row) and the planted K above one fault.
   * - C5
     - No load, ff_hot, 5.5 V. The ea clamp stopped the gate short of off and
       vout stood at 1.957 V.
     - serious
     - The clamp level comes from a replica of the pass device and the
       follower.
     - regulation bench at ff_hot (vout_high and its mismatch row).
   * - C6
     - Loop bench and load step, every corner. 2 to 36 degrees of margin, and
       a 243 to 290 mV dip, the ramp-alone figure.
     - serious
     - The second cut: small Cc with a load-proportional standing current in
       the current buffer, load-shared tails, a follower ten times wider, and
       a class-B dip detector.
     - loop bench at five loads, load_step at every corner (undershoot row).
   * - C7
     - ss_hot. The system bench started its plateaus 14 us after release,
       before pg could rise.
     - minor
     - The plateaus start 20 us after release.
     - system bench (function_corners, pg_held, cmp_follows rows).
   * - C8
     - ss_hot, no load. Wake-up settled in 18.6 us against 20 us, with
       extraction still to add capacitance.
     - serious
     - Aim at 15 us at every corner on the schematic.
     - wakeup bench (wake_settle_aim and wake_pg_aim rows, 15 us).
   * - C9
     - regulation's operating point converged only through the transient
       fallback, and supply_ramp stopped on a co-simulation time reversal at
       tt.
     - minor
     - Static benches set the shifter latches and print a state check, and
       supply_ramp is changed until it runs at every corner.
     - regulation_state, psrr_state, quiescent_state and load_step_state
       rows, supply_ramp at every corner
       (ramp_peak row).
   * - C10
     - tt, 10 to 0.1 mA. vout peaked at 1.971 V and was still 1.825 V 6 us
       later.
     - minor
     - The clamp keeps ea near the pass-off point and the vout pull-down acts.
     - system bench (release_return row, 2 us, and release_peak).
   * - R11
     - 10 mA, 1% mismatch between a fixed-tail OTA's current-buffer source and
       sink: 0.4 V at vout.
     - serious
     - The tails and the standing current both follow the sense current, and
       the standing sink copies a sense mirror whose reference sits at the
       same drain voltage.
     - regulation bench at 10 mA with mismatch (vout_low, vout_high and
       their mismatch rows).
   * - R12
     - 0 mA, three 3x separations leave 35 degrees before the detector pole.
     - serious
     - A phase budget of 45 degrees for every lag at the local crossover.
     - loop bench at five loads, every corner.
   * - R13
     - 5 mA, 100 kHz, r of 2.4. The first follower needed 1.5 to 1.65 V of
       VSG at ss_cold.
     - serious
     - The follower is ten times wider and the tails carry a load share.
     - psrr bench at every corner, vout_low at 3.0 V, ss_cold, 10 mA.
   * - R14
     - 0.1 to 5 mA in 100 ns. The detector alone leaves about 250 mV.
     - serious
     - Charge balance over the local loop and the detector together.
     - load_step at every corner (undershoot row), and undershoot_extracted
       on the drawn core.
   * - R15
     - Wake-up, then a step 2 us after pg. The detector's source node stays
       blind for about 18 us after the soft start.
     - serious
     - A restore path on every AC-coupled node.
     - wakeup bench, 0.1 to 5 mA step 1 us after pg (pg_step_dip row).
   * - S1
     - Up-shifter at vin 5.5 V with vaon 1.6 V, slow and cold: the pull-down
       has 0.65 V of overdrive against a PMOS load with 4.3 V.
     - serious
     - None needed. The loads are long (L = 1 um), and the shifter switches
       in 4.4 ns there.
     - shifters bench at both crossings of vin and vaon, every corner
       (lsup_switch and lsdown_switch rows).

Review of the drawn core
------------------------

The drawn core, with the model and the sequencer's flow, was read as netlists
and waveforms: its sign-off on a clean clone, the extracted capacitances, the
loop bench at five loads and every corner, and copies of the load-step and
regulation decks at one corner with more nodes saved or one probe added. The
third cut of the plan was then read again (T1 on).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - D1
     - 0.1 to 5 mA in 100 ns, ss_hot, extracted. The common-gate bias vcn fell
       37 mV in the edge and 99 mV after it, and its current was a PMOS copy
       referred to vin, so a falling vin starved it too.
     - serious
     - Every cascode and common-gate bias is held to its device's rail by a
       capacitor, with a precharge inside the bias wait.
     - load_step at every corner (undershoot), the line-transient bench
       (line_step_low, line_step_high), and the wakeup rows at every corner.
   * - D2
     - The same step. vout fell 54 mV in the first 50 ns while the gate moved
       15 of its 265 mV, because both class-B paths start from rest currents far
       below their peaks.
     - serious
     - Layout and bias repairs first, then only levers that keep r at 10 mA
       and the balance at ea. The fast-path thresholds are tabulated in the
       design notes.
     - load_step at every corner (undershoot, undershoot_extracted), and the
       attempts record of the undershoot.
   * - D3
     - Regulation at tt, 3.0 V, no load. 20 nA into ea moved vout by 14 mV,
       and the standing source and sink differ by about 27 nA sigma, which is
       the measured 18 mV spread.
     - serious
     - The standing current's rest part is matched in strong inversion with
       few mirror pairs, the load share runs in its own device, and the divider
       is drawn wider. An offset table by device group is compared with the
       30-sample run.
     - regulation with 30 samples at every corner (vout_low_mismatch,
       vout_high_mismatch).
   * - D4
     - The extracted core put 302 fF on ea and 188 fF on x against 10 and 5 fF
       estimated, with couplings to bias nets that the schematic lacks.
     - serious
     - The current buffer, the follower and the detector's input are placed as
       one group, with ea, x, ds and gate wired inside it.
     - the drawn core's parasitics bench (ea_other, x_other and fast_coupling rows).
   * - D5
     - Loop bench, 1 mA, ff_hot. 7.4 dB of gain margin, and no figure
       reported it. The ring after the first dip of the load step is this
       margin.
     - serious
     - The loop bench prints the gain margin beside the phase margin.
     - loop bench at five loads, every corner (loop_gain_margin, 10 dB).
   * - T1
     - 3.0 V, ss_cold, 10 mA. A strong-inversion sink carrying the 25 uA load
       share needs 0.84 to 1.6 V, and x sits below 0.45 V.
     - serious
     - Only the rest part is sized for matching. The load share runs in its
       own wide device in moderate inversion.
     - regulation at 3.0 V, 10 mA, every corner (vout_low).
   * - T2
     - A 2.5 uA rest standing current for a 50 mV threshold gives about
       22 mV sigma at vout.
     - serious
     - The rest current stays near 0.6 uA and is matched to about 10 nA.
     - regulation with 30 samples (vout_low_mismatch, vout_high_mismatch).
   * - T3
     - ss_hot, extracted. Each 0.6 uA of standing current moved vout by -9 mV,
       because the source's drain sits 1.2 V from its diode's.
     - serious
     - The source is cascoded so that its drain sits where its diode's does.
     - regulation at every corner and supply (vout_low, vout_high).
   * - T4
     - ff_cold, 10 mA. Raising r to 3.2 or 4.8 for the undershoot leaves 34 or
       18 degrees and takes the 1 mA gain margin to 6 or 0 dB.
     - serious
     - r at 10 mA stays as on the schematic. Wire removed from ea is replaced
       by drawn capacitance where the margin needs it.
     - loop bench at every corner (loop_phase_margin, loop_gain_margin).
   * - T5
     - Wake-up. A 2 pF hold capacitor on 0.25 uA takes about 9 us to charge
       against the 2 us bias wait, and the loop would close late.
     - serious
     - Each hold capacitor is precharged while en is high and ss_rel low, or
       fed by a current sized for it.
     - wakeup and wakeup_pulse at every corner (wake rows,
       wake_pre_soft_start, pg_step_dip).

Review of the third-cut landing
-------------------------------

The landed third cut was read as netlists and waveforms: its sign-off on a
clean clone with an empty HOME, the pending list, the circuit files of the
OTA, bias and pass device, the datasheet's curves, and copies of landed decks
at one corner with more nodes saved. The findings lie between the blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - E1
     - 300 mismatch samples at ss_cold, 5.5 V, real enable from power-down.
       bok stayed low in 15 samples while vout regulated, so the sequencer
       would hold the soft-start clamp for ever. The start-up pull-up (gates
       on ngate) and its one-unit turn-off copy were nearly equal at 5.5 V,
       and start settled at 0.5 to 0.9 V, where it pulled the bias-good node
       low.
     - serious
     - The pull-up has its gates on vss, the turn-off copy and the bias-good
       sense copy are six units, and every start-up and bias-good race keeps
       a factor of at least 3 at 3 sigma (design notes, bias start-up and
       bias good, fourth cut).
     - start bench with 300 samples at ss_cold and ff_cold, 5.5 V
       (bias_start_mismatch); startup bench (bias_startup); the wake-up sweep
       of 300 samples (longer sweeps).
   * - E2
     - vin falling from 5.5 to 3.0 V at 1 V/us, ss_cold, extracted core. bok_h
       was low for the whole fall, so the sequencer would drop ss_rel and pg
       and clamp the reference, and vout dipped to 1.695 V. The start node
       rose through the pull-up's coupling to vin, and the PMOS gate nodes of
       the bias and OTA lagged vin.
     - serious
     - The start-up race fix above, a hold capacitor from pcasc to vin, a
       filter capacitor on the bias-good sense node, and MIM holds to vin on
       the OTA's and buffer's PMOS gate nets.
     - line_step bench with the sequencer at every corner (line_step_low,
       line_step_high, line_step_pg_held, line_step_return); bias_edges
       (bias_edge_hold, bias_brownout_fast, bias_brownout_slow); brownout
       bench at 1 V/us and 1 V per 100 us (brownout rows); parasitics bench
       (rail_holds).
   * - E4
     - .ci/run on a clean clone took 3918 s and failed: the planted
       sense-copy faults reran the model bench, which under the fault did
       not finish within its time-out at ff_cold.
     - serious
     - The sense ratio comes from a DC gate sweep of the pass device (sense
       bench, about 2 s), which both faults rerun. Every bench has a time-out
       at least three times its slowest run, and CI prints the time of each
       configuration, check, bench and fault.
     - sense_ratio row and its two planted faults; the times in the CI log.
   * - E5
     - The line-step curve plotted tt, ss_hot and ff_cold, while its row's
       worst figure was at ss_cold.
     - minor
     - Each datasheet curve draws tt and the run of each of its rows' worst
       figures, named in the legend, and the plot script fails where a row
       has no value at a corner.
     - scripts/datasheet_plots.py, run by ``make datasheet``.
   * - E6
     - ``make`` on a fresh clone stopped because the default target did not
       build the core's netlist and layout.
     - serious
     - Every target of the README's Use section depends on what it
       simulates.
     - The dry run of ``make`` in CI's clean clone, which fails unless it
       builds the netlist and the layout.

Review of the current-limit plan
--------------------------------

The plan's current limit was read against the landed netlists, with hand
estimates from the recorded results. Nothing was simulated for the review.
E3 comes from the review of the third-cut landing above, which shorted the
output of the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - E3
     - vout shorted to vss through 50 mohm at ff_hot, 5.5 V, extracted core.
       The supply current peaked at 1.21 A and held at 0.93 A, and when the
       short ended vout rose to 4.50 V, because the loop was saturated with
       the pass gate fully on. At ss_cold, 3.0 V, the short drew 54 mA and
       the return peaked at 2.00 V.
     - serious
     - A second 1:200 sense copy whose drain is held at vout, a PTAT
       reference, and a limit amplifier that pulls ea up through a class-B
       pull-up (blevreg_ilim). While it limits, an eightieth of the pull-up's
       current discharges the soft-start node, so the reference follows vout
       down and the output returns through the soft start when the short
       ends. lim reports it through a down-shifter.
     - short bench (short rows), overload bench with the sequencer
       (overload rows), limit_edge bench, limiter bench (rest and
       power-down current), planted fault limit_pullup_removed.
   * - F1
     - The limiter's pull-up on ea, its bias and the soft-start discharge
       lie inside the drawn core, whose ea already sat at its 60 fF aim.
       A separate cell would put a lane and a device on ea.
     - serious
     - The pull-up and the limiter loop's Miller capacitor are drawn in the
       core's fast row beside the OTA's pull-ups, with only lim_g and ib_lim
       crossing the channel as new core ports. The ea shunt was trimmed
       again and the fast-node rows re-extracted.
     - parasitics bench (ea_other, x_other, fast_coupling, rail_holds),
       loop and load_step rows on the extraction.
   * - F5
     - Short at 5.5 V. The OTA at full error pulls ea down by 30 to
       190 uA with its tails boosted and following the sense current, and
       Cc dumps about 2.9 pC onto ea at the short's first edge, so a
       pull-up of a few uA loses.
     - serious
     - The pull-up is class B (10/0.5, off at rest with lim_g within
       26 mV of vin) and the Miller capacitor from ea to lim_g keeps ea a
       low-impedance node inside the limiter loop, so the OTA's share is
       divided by the pull-up's gm. The soft restart lowers the OTA's error
       while the short lasts. The pull-up's and the OTA's currents per
       corner are tabulated in the design notes. The pull-up's peak at the
       short's first edge is 0.40 mA at ss_hot on the schematic, short of
       the 0.6 mA that the plan asks, and its capability with lim_g at vss
       was not measured; the limit holds at every corner on the extraction.
     - short bench at every corner (short_current_min, short_current_max,
       short_ripple); the limiter bench (limiter_pullup_off).
