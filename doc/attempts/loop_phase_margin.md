# loop_phase_margin: at least 45 degrees at 0, 0.1, 1, 5 and 10 mA at every corner

The loop bench opens the loop at the pass gate (double injection) and reads five loads. Attempts 2 and 3 were
hand runs of the loop and load_step benches on copies of the extracted core's netlist from `signoff sim
signoff/blevreg.toml loop` and `load_step --corner ss_hot` on commit cb83c24, with one device group resized
in the copy; the design was not redrawn for them.

| Attempt | What was changed | Worst margin (deg) | Why it missed |
| --- | --- | --- | --- |
| 1 | Tails from 1/8 to 0.075 of the tail diode, after extraction added 154 fF on ea and 188 fF on the common-gate node x (CI run on 89cd4ae) | 43.4 at ff_cold, 10 mA (43.9 ff_hot; tt 46.2 at no load) | Lower f_m restored the no-load margin at tt (42.6 to 46.2) but the fast corners at 10 mA stay short: the local loop crosses at 18 to 22 MHz, where the path from vout to ea through Cc and the common-gate device lags 39 degrees (hand AC run, ff_cold). |
| 2 | ea capacitor from 14x14 to 16x16 and 18x18 um (0.40 to 0.52 and 0.66 pF), lowering r = Cc/C_ea | 16x16: 45.9 at ff_cold and 46.6 at ff_hot at 10 mA, but 42.6 at tt, no load; 18x18: 48.2 at ff_cold, 10 mA | A smaller r lowers the local crossover and helps 10 mA, but moves the no-load crossover onto the main loop's zero, so tt at no load drops below 45. The undershoot at ss_hot also grows from 231.0 to 240.4 (16x16) and 249.0 mV (18x18). Not kept. |
| 3 | Current buffer's standing source and sink doubled (all four fingers of the PMOS source, both of the NMOS sink) to raise the common-gate pole | 41.1 at ff_cold, 1 mA (from 70.9); no load 57.7 (from 73.2) | The source and sink differ, and the difference lands on ea, where only the OTA's differential output can take it: vout moved -9 mV per unit of standing current at ss_hot, and the static difference wakes the adaptive boost, so the main loop gains gm and loses phase at every load. The undershoot at ss_hot fell to 211.3 mV. Tripled, the 0.1 to 5 mA step did not settle. Not kept. |

The row stays pending at 43.4 degrees (ff_cold, 10 mA, extracted core). The three attempts point to the same
cause as the mismatch rows: the current buffer's standing current is set by a PMOS source into ea and an NMOS
sink at x from separate mirrors, about twelve times the OTA's tail current at no load. A standing current that
needs no balance at ea (an output branch folded so that the buffer's current is the OTA's own) would let it grow
with load without shifting the OTA, and is the next change to the loop.

## Third cut

The row is met on the extracted core since the fast-node floor plan (design notes, "Fast-node floor plan"), the bias hold capacitors and the split standing current were drawn: 51.9 degrees at ss_cold is the worst load and corner (`signoff sim signoff/blevreg.toml loop` at all five corners on commit 28daff4; 57.4 tt, 58.1 ss_hot, 60.6 ff_cold, 53.6 ff_hot). The wire came off ea and x (ea_other 70 fF against 273 fF, x_other 35 fF against 110 fF), so the drawn ea capacitor could stay near the schematic's, and r is 2.3 to 2.4 at 1 and 10 mA (pole table in the design notes). The gain margin, printed since this cut, is 11.4 dB at ss_hot, 1 mA, at worst.
