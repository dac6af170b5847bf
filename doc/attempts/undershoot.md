# undershoot: 0.1 to 5 mA in 100 ns, at most 200 mV

Each attempt was run with the transient sequence 0.1, 5, 0.1, 10, 0 mA (100 ns edges) at tt, 3.3 V, with the bias block replaced by 1 uA sinks. The figure is the drop from the settled 0.1 mA level.

| Attempt | What was changed | Undershoot at tt | Why it missed |
| --- | --- | --- | --- |
| 1 | Cc = 5 pF and 5 pF on ea, tails of 0.1 uA, 1:1 output mirrors | 390 mV | With the ea capacitance equal to Cc the current buffer gives no gain, so the gate moves only as far as vout and the dip is the full pass VSG change. The loop also fell into a relaxation after each release. |
| 2 | Slew assist: four times the difference-detector excess into ea and into the common-gate node | 775 to 1115 mV | The assist raised the small-signal gain nine-fold outside the detector dead zone, and the 5 mA plateau oscillated at 1.2 V peak to peak. Removed. |
| 3 | Cascode bias held at 1.16 V at every load, separate tail reference, Cc 9.8 pF, 0.8 pF on ea | 242 mV (ss_hot 291 mV, ff_cold 176 mV) | ea now moves about twelve times as far as vout, but the follower and the 4000 um pass gate still need about 50 mV more drive than the current buffer gives in the first 150 ns. |

The best figure is attempt 3. A smaller ea capacitor and a fast path onto the pass gate were not tried.

## Second cut

Attempts 4 to 6 were run on the second cut with the same step, 0.1 to 5 mA in 100 ns at 10 us with static enables and the sign-off's models, as hand decks at all five corners (each step read from the settled 0.1 mA level). The loop bench's worst margin of the same circuit is given beside it.

| Attempt | What was changed | Undershoot (mV): tt, ss_cold, ss_hot, ff_cold, ff_hot | Worst margin | Why it missed |
| --- | --- | --- | --- | --- |
| 4 | Second cut as first assembled: Cc 2.0 pF, 0.9 pF drawn on ea, load-shared standing current in the current buffer, 400 um follower with a 1 uA floor, dip detector of 2 pF times 10 at 0.1 uA | 206, 176, 243, 161, 222 | 59.1 deg (ff_hot, 10 mA) | The current buffer turns on only after x has fallen about 90 mV, and the detector after about 130 mV, so little happens in the first half of the ramp. |
| 5 | Detector Cd 4 pF with its rest current raised to 0.16 uA (within 2 uA in all), follower floor 5 uA | 185, 156, 221, 136, 189 | 59.1 deg (ff_hot, 10 mA) | Each threshold fell by only n UT ln of the current ratio; ss_hot, where n UT is largest, still missed. |
| 6 | Cc 1.6 pF and 0.4 pF drawn on ea, a fixed 1.2 uA in the sense reference (standing current 0.6 uA at no load), tails at 1/8 of the tail diode | 158, 136, 191, 117, 160 | 48.2 deg (tt and ss_hot, 1 mA) | Met at every corner in the hand decks. The 1 mA margin is the price: the current-buffer pole there sits at 1.6 times the local crossover. |

Attempt 6 met 200 mV at every corner on the schematic (signoff run on commit 49df4f7: 157.8, 136.3, 190.9, 117.2, 160.2 mV).

## Drawn core

Once the core was drawn and extracted (layout/core.py), the same circuit with the tails cut to 0.075 of the tail diode, which the extracted loop needed for its no-load margin, read 195.7, 166.6, 231.0, 147.1 and 203.9 mV (tt, ss_cold, ss_hot, ff_cold, ff_hot; signoff run of signoff/blevreg_core.toml on commit 42331a1). It misses at ss_hot and ff_hot. Extraction put 154 fF on ea and 188 fF on the common-gate node x against the 10 and 5 fF estimated, which slows the current buffer's turn-on, and the smaller tails take a little of the main loop's help. The row stays pending with 195.7 mV at tt and 231.0 mV at ss_hot as its figures. The next things to try are a tighter OTA floor plan around ea and x, and a detector whose rest current tracks its corner (its rest spreads 1.6 to 2.9 uA over the corners, which caps its bias at the slow corners).

Hand runs of the load_step deck on the extracted core at ss_hot (commit b7f9e3a, copies of the netlist with one group changed), read with the sign-off's own waveform at caa5fb4, show where the 231 mV comes from. The first dip reaches 1.564 V (231 mV) at 113 ns, just after the 100 ns edge. The pass gate then overshoots its new level by about 58 mV, vout recovers to 1.668 V at 150 ns, the local loop pulls ea and the gate back up, and a second dip of a ring near 10 MHz reaches 1.575 V (219 mV) at 199 ns, so it misses too. With the detector's ten output copies cut to five or to none the figure rose to 240.6 and 256.5 mV, so the detector is worth 26 mV. Doubling the current buffer's standing current gave 211.3 mV but unbalanced the OTA (doc/attempts/loop_phase_margin.md, attempt 3), and a larger ea capacitor gave 240.4 and 249.0 mV (attempt 2 there). Both the first response and the damping of the ring that follows it must improve for the row to be met.

## Third cut

| Attempt | What was changed | Undershoot (mV): tt, ss_cold, ss_hot, ff_cold, ff_hot | Why it missed |
| --- | --- | --- | --- |
| 7 | Fast nodes drawn as one group (ea_other 273 to 70 fF, x_other 110 to 35 fF), ea capacitor 13 um, bias hold capacitors (vcn behind 50 kohm), standing current split into a matched rest part and a load share (extracted core, `signoff sim signoff/blevreg.toml load_step` at all five corners on commit 28daff4) | 152.5, 132.8, 184.7, 113.1, 159.1 | Met at every corner. The floor plan alone gave 195.5 mV at ss_hot and the hold capacitors 187.2 mV. |

The review's estimate for this cut was about 177 mV at ss_hot; it reads 184.7 mV, because the hold on vcn sits behind 50 kohm to keep the 10 mA margin (design notes, "Bias references"), so vcn still moves 41 mV in the step against the 10 mV aimed for. The first 100 ns at ss_hot, from a probed copy of the same run (scripts/fast_paths.py), show the response starting late, as before:

| Node | 25 ns (mV) | 50 ns (mV) | 100 ns (mV) | settled (mV) |
| --- | --- | --- | --- | --- |
| vout | -14 | -54 | -183 | -1 |
| gate | -3 | -22 | -236 | -265 |
| ea | -4 | -33 | -286 | -442 |
| x | -11 | -38 | -83 | -145 |
| ds | -13 | -53 | -164 | 5 |

In the first 50 ns vout falls 54 mV while the gate moves 22 of its final 265 mV, against 15 mV before this cut. The current buffer now carries half its peak once vout has fallen 102 mV, against 185 mV on the drawn core of the second cut (design notes, "Fast paths"). The 120 mV stretch goal stays out of reach of this architecture: each class-B path still needs 100 to 135 mV of input before it carries its peak.
