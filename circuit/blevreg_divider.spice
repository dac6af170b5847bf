.subckt blevreg_divider vout vss fb pgtap trim0 trim1 trim2

* STRING, about 100 kohm
* fb sits at 2/3 and pgtap at 0.717 of vout, so power-good trips at 93%. Drawn 1.41 um wide
* for matching, with each length set for its body plus one head of about 220 ohm.
xrtop vout pgtap vss sky130_fd_pr__res_high_po_1p41 l=119.57
xrmid pgtap fb vss sky130_fd_pr__res_high_po_1p41 l=23.46
xrbot fb t3 vss sky130_fd_pr__res_high_po_1p41 l=270.58

* TRIM, code 100 nominal
* Each segment is shorted while its bit is high, so a higher code raises vout. A shorted
* segment leaves the whole string as well as the lower leg, so a bit moves vout by about a
* third of its segment's share of the lower leg, and the heads and the switches' on-resistance
* keep the bits from being binary.
xr0 t3 t2 vss sky130_fd_pr__res_high_po_1p41 l=2.6
xr1 t2 t1 vss sky130_fd_pr__res_high_po_1p41 l=5.2
xr2 t1 vss vss sky130_fd_pr__res_high_po_1p41 l=10.4
xs0 t3 trim0 t2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1 t2 trim1 t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2 t1 trim2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends blevreg_divider
