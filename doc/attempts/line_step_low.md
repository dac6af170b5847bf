# line_step_low: at least 1.746 V through a 1 V/us supply step, 5 mA

The line_step bench wakes the whole regulator with its sequencer and then steps vin at 1 V/us from the corner's supply to the other end of 3.0 to 5.5 V and back. The worst corner is ss_cold, where the fall from 5.5 to 3.0 V ends at 44.0 us and vout is lowest at that moment.

## Before the rework

With the third cut's bias, bok fell in the fall at ss_cold, the sequencer closed the soft-start clamp and vout went to -0.858 V (commit b628372). The bias block's supply-edge rework kept bok and pg high, and vout then read 1.7207 V at ss_cold and 1.762 to 1.775 V at the other corners (commit 0b43dd3). With the 6 um MIMs on the OTA's and buffer's PMOS gate nets it reads 1.7121 V at ss_cold, with a return of 3.51 us (`signoff sim signoff/blevreg.toml line_step --corner ss_cold` on commit 110d628).

A probed copy of that run (more nodes saved) shows where it comes from. The bias loop's current, read as the voltage across its degeneration resistor, falls from 54.6 to 33.6 mV, that is by 38%, during the fall, and rises by 20% during the rise. The ib_ota diode's VSG falls 107 mV with it, and every reference fed from a PMOS copy of ib_ota or ib_buf droops: vcn by 0.16 V, vbn by 0.21 V, vb by 0.27 V, nfix by 0.17 V, and vin - vcp shrinks by 0.57 V. The common-gate node x follows vcn from 0.29 to 0.12 V.

The cause is displacement current. While vin falls, every PMOS gate net must fall with it, and its wiring capacitance to vss and to NMOS nets gives up charge that its diode no longer has to carry, so the diode's current and all its copies drop by C dV/dt. In the bias block, pgate and pcasc have about 120 fF of such wiring (28.6 and 23 fF to vss, 28 fF to ncasc, 18 fF to sense, 17 fF to start), that is 0.12 uA at 1 V/us against a loop current of 0.76 uA at ss_cold, and the beta multiplier's positive feedback multiplies the error by 2 to 3. ib_ota has about 115 fF to nets that do not follow vin. A capacitor from such a net to vin does not help: it only delays the same error by (C1 + C2)/gm, tens of ns here, against a 2.5 us edge.

## Attempts

Attempts 1 to 6 are probe elements in copies of the ss_cold run's deck on commit 110d628 (extracted core), ranked by vout's lowest point. Attempt 7 is the drawn design, attempts 8 to 10 what was tried once attempt 7 had failed bias_startup.

| Attempt | What was changed | vout low at ss_cold (V) | Why it missed, or what it cost |
| --- | --- | --- | --- |
| 1 | 150 fF and 300 fF from the degeneration node to vin | 1.7329, 1.7451 | The capacitor draws C dV/dt out of the degeneration node, so the loop runs that much more current while vin falls and cancels the loop's own loss (ngate stays within 2 mV with 300 fF). 450 fF read 1.7562 V by raising the loop above its rest value. ib_ota still loses its own 115 fF. |
| 2 | 300 fF on the degeneration node, and 120 fF from each cascoded output sink's source (ota_src, buf_src) to vin | 1.7526 | The cascode passes the capacitor's current up, so each sink draws C dV/dt more, and ib_ota's VSG now holds within 7 mV. vcn still falls 0.10 V and vin - vcp shrinks 0.38 V. |
| 3 | Attempt 2 with vcp and ncp held by 1 nF to vin | 1.7538 | vcp is worth about 1 mV. |
| 4 | Attempt 2 with vb forced by a source | 1.7526 | vb is worth nothing here. |
| 5 | Attempt 2 with vcn forced by a source | 1.7705 | vcn is what remains: its wiring to nets that follow vin (vcp, vcl, ncpf, ib_fol, about 155 fF) draws 0.15 uA from a 0.25 uA feed. |
| 6 | Attempt 2 with vcn's diode xcn and its feed xcb moved to vcnh, behind xrvcn, as one unit and as four | 1.7480, 1.7642 | One unit alone is worse, because vcn's displacement current now crosses the 50 kohm. Four units hold vcnh to 42 mV and vcn to 57 mV. Behind the resistor the larger diode adds nothing to vcn's impedance at the loop's crossing. |
| 7 | Attempt 6 with four units, drawn: MIMs of 12 by 12 um (degen) and 8 by 8 um (ota_src, buf_src) to vin, four units of xcb and xcn on vcnh (commit 79efa30) | 1.7644 | Met at every corner, but bias_startup read 2.892 us at ff_hot and 2.886 us at ff_cold against 2 us. The startup bench simulates the bias block alone, as its schematic, so it has none of the wiring that the capacitors cancel, and in its 1.1 V/us ramp to 5.5 V the output stays more than 5% low until the ramp ends. Withdrawn (commit 551d72a). |
| 8 | Only what the startup bench allows: 32 fF on degen and 50 fF on each sink, without the vcn change (probe) | 1.7226 | The startup bench failed even these at ff_cold (2.193 us); 18 fF and 32 fF pass it, and are worth a few mV. With the vcn change as well the probe read 1.7219 V, and the vcn change alone 1.6948 V: a stronger diode only follows a drooping feed faster. Not drawn. |
| 9 | The output copies' gates (ngate, ncasc) behind 1 Mohm and 5 pF to vss, bypassed by a switch on good_b until bok_h rises, with the vcn change (probe) | 1.7544 (4 Mohm: 1.7610) | The startup bench read 6.3 us at ff_hot: the 5 pF holds load ngate and ncasc while the loop starts, and freeze its start-up overshoot (ib_ota 1.88 uA at 10 us against 1.45 uA). Not drawn. |
| 10 | Probe of the layout fix at its limit: every wiring capacitance from pgate, pcasc and ib_ota to nets that do not follow vin moved to vin, with no other change | 1.7462 (pgate and pcasc alone: 1.7389) | Just at the limit. The loop still dips 8% through device capacitance, and vcn still falls 0.11 V, so a real layout would need attempt 6's vcn change as well, worth about 12 mV with the feeds held. Not drawn: it needs the block router to place these nets beside vin. |

Figures of attempt 7 (`signoff sim signoff/blevreg.toml BENCH --corner C` on commit 79efa30, extracted core):

| Bench, corner | Row | Figure | Before (110d628 or as cited) |
| --- | --- | --- | --- |
| line_step, ss_cold | line_step_low, return | 1.7644 V, 1.95 us | 1.7121 V, 3.51 us |
| line_step, tt | line_step_low, return | 1.7764 V, 1.75 us | |
| line_step, ss_hot | line_step_low, return | 1.7698 V, 2.22 us | |
| line_step, ff_cold | line_step_low, return | 1.7752 V, 1.27 us | |
| line_step, ff_hot | line_step_low, high, return | 1.7761 V, 1.8238 V, 1.48 us | |
| loop, ff_hot | loop_phase_margin, loop_gain_margin | 47.0 deg, 13.1 dB | 46.8 deg (CI's run on 5c24c3e) |
| load_step, ss_hot | undershoot | 184.12 mV | 184 mV |
| psrr, ss_cold | psrr_100k, psrr_1m_stretch | 37.40 dB, 20.41 dB | 36.5 dB, 18.4 dB |
| quiescent, tt | iq | 49.46 uA | 48.30 uA (fb3bb8f) |
| wakeup, ss_cold | wake_settle, wake_pg | 18.02 us, 15.13 us | 17.91 us settle (fb3bb8f) |
| startup, all | bias_startup | 2.892 us (ff_hot) | 0.94 us (fb3bb8f) |

pg and bok never fell in any of these line steps, and the core passed DRC and LVS. The parasitics bench, the start bench's 300 samples and the wake-up bench at ss_hot were not run on it.

## Where it stands

The row still misses on the design of 110d628 (1.7121 V at ss_cold), which the branch keeps, because the one fix that met it cost a locked row. We know the cause: about 120 fF of wiring from pgate and pcasc to vss and NMOS nets, and about 115 fF from ib_ota, each against a branch current of 0.76 to 1 uA at ss_cold. The fix must remove that displacement in the drawn core without changing what the bias block alone does on a supply ramp. Two ways are open:

- Route pgate, pcasc and ib_ota beside vin, or shield them with it, so that their wiring goes to their own rail (a change to the block router's track order). Attempt 10 bounds what this gives.
- Compensate falls only, for example a copy of the output sink whose source capacitor to vin can pull current but not push it, with a path that resets it within the 12 us between edges.

Attempt 7's vcn change is worth about 12 mV once the feeds hold, and should come back with either.
