# vout_low_mismatch and vout_high_mismatch: mean less and plus three sigma of mismatch within 1.746 to 1.854 V

Each attempt ran the regulation bench (DC, 0 to 10 mA, vin 3.0 and 5.5 V, static enables) with 30 fixed-seed mismatch samples through signoff, at the corners named.

| Attempt | What was changed | Low side (V) | High side (V) | Why it missed |
| --- | --- | --- | --- | --- |
| 1 | Second cut as in doc/attempts/undershoot.md attempt 6 (schematic, all five corners, commit 49df4f7) | 1.7357 at ss_cold, 3.0 V | 1.8640 at ff_hot, 5.5 V | The spread is about 16 mV sigma at vout. The nominal output at ss_cold, 10 mA, sits 17 mV low, because the standing current of the current buffer still differs by 0.6 uA between its PMOS source and NMOS sink. |
| 2 | Every pair load, its copies and the output mirrors of the OTA drawn with twice W and twice L (four times the area) | 1.7444 at ss_cold, 3.0 V | 1.8713 at ff_hot, 5.5 V (1.8593 at ss_cold) | The nominal output rose by 7 to 10 mV, which helps the low side and hurts the high side, and the spread barely moved (about 19 mV sigma at ss_cold), so these mirrors are not its main source. The no-load margin fell to 42 degrees, so the change was not kept. |
| 3 | The divider's three main segments as res_high_po_1p41 at four times the length, 16 times the area | 1.7215 at ss_cold, 3.0 V | 1.8233 at ss_cold, 3.0 V | The spread fell to about 14 mV sigma, but the heads of the wider segments moved the ratio and the nominal output to 1.764 V. Retrimming the ratio would leave about 1.76 +- 0.042 V, still short at the low side. Not kept. |
| 4 | Standing current split into a rest part and a load share. The rest part (0.54 uA at tt) runs from its own fixed diode through one NMOS pair (2.5 by 20 um) and one cascoded PMOS pair (8 by 20 um); the load share runs from a copy of the sense diode into a PMOS diode, whose two copies feed ea and an NMOS diode copied at x (96 by 5 um). The tails' and follower's fixed shares come from the fixed diode. Divider drawn in res_high_po_1p41 with its lengths set again (schematic on 8ac0a3e with the change, uncommitted) | 1.7511 at ss_cold, 3.0 V | 1.8490 at ff_hot, 3.0 V | Both rows met at all five corners, sigma 10.9 to 13.8 mV. The loop bench read 7.0 degrees at 1 mA and 36.8 at no load (tt): the sink, three mirrors from the sense diode, lagged the source at loop frequencies. Not kept. |
| 5 | As 4, with the sink copied straight from the sense diode (48 by 3 um twins) and the load PMOS pair cascoded | none | none | The regulator latched with vout at 5.46 V at tt, 5.5 V: the cascoded source ran out of room before the sink at high sense current. Not kept. |
| 6 | As 5, load PMOS pair plain | 1.790 nominal at tt | 1.799 nominal at tt | The loop bench read 32.5 degrees at no load (tt): without its fixed current the sense diode's node was a pole near 0.3 MHz. Not kept. |
| 7 | As 6, with 0.3 uA of the fixed current back into the sense diode (the tails' and follower's fixed shares reduced to match) and the divider set again for 1.800 V at tt (commit 62108d7) | 1.7452 at ss_hot, 5.5 V (1.7466 at ss_cold, 3.0 V) | 1.8450 at ff_hot, 3.0 V | Low side missed at ss_hot by 0.8 mV, sigma 11.1 to 13.7 mV. The loop bench read 48.8 degrees at tt (no load) but 45.3 at ff_cold, 10 mA, where the third cut reads 47.5. |
| 8 | As 7, the load PMOS pair at L = 5.75 um instead of 6 (commit 1926cec) | 1.7446 at ss_hot, 5.5 V (1.7461 at ss_cold, 3.0 V; 1.7510 tt, 1.7562 ff_cold, 1.7513 ff_hot) | 1.8451 at ff_hot, 3.0 V (1.8406 tt, 1.8333 ss_cold, 1.8414 ss_hot, 1.8389 ff_cold) | Low side missed at ss_hot by 1.4 mV, sigma 10.8 to 13.8 mV. The loop's worst margins no longer fall (47.4 degrees at ss_hot, 1 mA). Kept. |
| 9 | As 8, the load NMOS twins at 64 by 4 um for the 10 mA spread | not run | not run | The loop bench read 45.4 degrees at 1 mA (tt) against 49.3: the larger gates slow the sense node. Not kept. |

Both rows stay pending. The spread is not in the divider or the OTA's mirrors, so the next candidates are the input pairs (10 um by 1 um thick-oxide devices) and the current buffer's standing source and sink, whose mismatch appears at the input divided by a transconductance of about 3 uS at no load.

A later hand run (doc/attempts/loop_phase_margin.md, attempt 3) supports the second candidate: on the extracted
core at ss_hot, doubling and tripling the standing source and sink moved the output by -9 and -18 mV, so the
difference of those two mirrors reaches vout at about 9 mV per 0.6 uA unit. Its random part is not yet measured
on its own.

After attempt 8 the high side is met at every corner on the schematic and the low side is met at four of five, 1.4 mV short at ss_hot, 5.5 V. The standing current now adds about 4 mV sigma at no load and the divider about 1 mV; what remains is the OTA's own input pairs, pair loads, branch copies and output mirrors (9 to 11 mV sigma together), and the 10 mA load share's twins. The offset table in the design notes ("Output accuracy") has the shares by group.

## Drawn core, third cut

Attempts 10 to 12 were run on the extracted core with the fast-node floor plan, the bias hold capacitors and the split standing current of attempt 8 all drawn (`signoff sim signoff/blevreg.toml regulation --samples 30`, commit 28daff4 and copies of it with one device changed). The same circuit as drawn read 1.7424 V at ss_cold, 3.0 V on the low side and 1.8526 V at ff_hot, 5.5 V on the high side over all five corners and both supplies, with sigma 12.7 to 15.2 mV. Its nominal output at 10 mA is 1.7818 V at ss_cold, 3.0 V and 1.8022 V at ff_hot, 3.0 V, so the systematic range over the corners at 10 mA is about 20 mV.

| Attempt | What was changed | Low side (V) | High side (V) | Why it missed |
| --- | --- | --- | --- | --- |
| 10 | Both load-share pairs twice as wide (NMOS twins 96 by 3 um, PMOS pair 40 by 5.75 um), for the 10 mA spread and more room for the sink at x | 1.6527 at ss_cold, 5.5 V | 1.8902 at ss_cold, 5.5 V | The nominal output at 10 mA fell to 1.759 V at 3.0 V and rose to 1.842 V at 5.5 V (ss_cold), and the 10 mA spread at 5.5 V grew to 47 mV sigma, with some samples out of regulation. The wider pair's cascode no longer matches its density, so the load share lost its balance. Not kept. |
| 11 | The load-share sink at x 1% wider than its twin (48.5 um), to cancel the 0.5 uA by which the source exceeds the sink at ss_cold, 3.0 V, 10 mA | 1.7503 at ss_cold, 3.0 V (met) | 1.8579 at ff_hot, 3.0 V | The skew lifts vout at 10 mA by 9 mV at ss_cold and by 13 mV at ff_hot, so the high side moves out as the low side moves in. Run at ss_cold and ff_hot only. Not kept. |
| 12 | As 11 with the sink 0.5% wider (48.25 um) | 1.7460 at ss_cold, 3.0 V | 1.8543 at ff_hot, 3.0 V | Both sides miss by 0.01 and 0.3 mV. With sigma near 13.5 mV, six sigma and the systematic range over the corners fill the whole 108 mV window. Run at ss_cold and ff_hot, 3.0 V only. Not kept, because a figure 0.01 mV from its limit gives no margin. |

The drawn core keeps the sinks of attempt 8 (48 by 3 um twins). vout_high_mismatch is met on it at every corner (1.8526 V at ff_hot, 5.5 V) and vout_low_mismatch stays pending at 1.7424 V (ss_cold, 3.0 V). Attempts 11 and 12 show that a skew of the load share only trades one side for the other. The row needs about 1.5 mV less sigma at 10 mA. The offset table in the design notes ("Output accuracy") puts 9 to 11 mV of the sigma in the OTA's own input pairs, pair loads and branch copies, which attempt 2 enlarged only in part (the pair loads and mirrors, not the input pairs). The next change is the input pairs at four times their area with their mirrors, checked against the no-load margin.

## Fourth cut

No attempt was made on this row. The fourth cut changed the bias block's start-up and bias-good devices and added hold capacitors, and CI's run of commit c431230 then read 1.751 V at ss_cold, 3.0 V with the row's 30 samples, so the row is met as written and left the pending list. A 300-sample run at ss_cold on the same circuits (76c45be) read 1.7403 V at 3.0 V, as the third cut's 300 samples read 1.7402 V, so the spread is unchanged and the 30-sample figure moved with its draws (longer sweeps). The next change is still the one above.
