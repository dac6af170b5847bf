# vout_low_mismatch and vout_high_mismatch: mean less and plus three sigma of mismatch within 1.746 to 1.854 V

Each attempt ran the regulation bench (DC, 0 to 10 mA, vin 3.0 and 5.5 V, static enables) with 30 fixed-seed mismatch samples through signoff, at the corners named.

| Attempt | What was changed | Low side (V) | High side (V) | Why it missed |
| --- | --- | --- | --- | --- |
| 1 | Second cut as in doc/attempts/undershoot.md attempt 6 (schematic, all five corners, commit 49df4f7) | 1.7357 at ss_cold, 3.0 V | 1.8640 at ff_hot, 5.5 V | The spread is about 16 mV sigma at vout. The nominal output at ss_cold, 10 mA, sits 17 mV low, because the standing current of the current buffer still differs by 0.6 uA between its PMOS source and NMOS sink. |
| 2 | Every pair load, its copies and the output mirrors of the OTA drawn with twice W and twice L (four times the area) | 1.7444 at ss_cold, 3.0 V | 1.8713 at ff_hot, 5.5 V (1.8593 at ss_cold) | The nominal output rose by 7 to 10 mV, which helps the low side and hurts the high side, and the spread barely moved (about 19 mV sigma at ss_cold), so these mirrors are not its main source. The no-load margin fell to 42 degrees, so the change was not kept. |
| 3 | The divider's three main segments as res_high_po_1p41 at four times the length, 16 times the area | 1.7215 at ss_cold, 3.0 V | 1.8233 at ss_cold, 3.0 V | The spread fell to about 14 mV sigma, but the heads of the wider segments moved the ratio and the nominal output to 1.764 V. Retrimming the ratio would leave about 1.76 +- 0.042 V, still short at the low side. Not kept. |

Both rows stay pending. The spread is not in the divider or the OTA's mirrors, so the next candidates are the input pairs (10 um by 1 um thick-oxide devices) and the current buffer's standing source and sink, whose mismatch appears at the input divided by a transconductance of about 3 uS at no load.

A later hand run (doc/attempts/loop_phase_margin.md, attempt 3) supports the second candidate: on the extracted
core at ss_hot, doubling and tripling the standing source and sink moved the output by -9 and -18 mV, so the
difference of those two mirrors reaches vout at about 9 mV per 0.6 uA unit. Its random part is not yet measured
on its own.
