.subckt blevreg_buffer vin vss ea gate vout ib_buf ib_fol en_h en_hb

* FOLLOWER BIAS FROM VIN
xdb ib_buf ib_buf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* five copies, the floor when the OTA tail and the sense share are small; a 5 uA floor keeps the
* follower's own VSG change small while it sinks the gate charge of a load step
xsb gate ib_buf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdf ib_fol ib_fol vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Lag of about 200 ns on the boost. Without it the pull-up rises with isense inside a load edge
* and cancels most of the gate drive from the follower and the dip detector.
xrf ib_fol fol_gate vss sky130_fd_pr__res_high_po_0p35 l=200
xcf fol_gate vin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1:7 copy of the OTA tail plus isense, about 0.4 mA at 10 mA load
xsf gate fol_gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=35 l=1 nf=7 ad=5.8 as=5.8 pd=44.8 ps=44.8

* SOURCE FOLLOWER
* Own n-well on its source, so its VSG does not grow with vin. 400 um keeps the VSG at 0.4 mA
* near 1.2 V at ss_cold; the drains take the inner diffusions to keep the gate node light.
xfol vss ea gate gate sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=63.8 pd=412 ps=453.2

* DIP DETECTOR BIAS
* Three copies of the 0.16 uA branch in parallel, each of the detector column's own geometry, so
* the detector still rests at 0.16 uA. The 0.48 uA charges the hold capacitor within the bias
* wait, because the buffer has no ss_h to precharge it. One wide copy moved vb by 0.1 V, since
* the kit's threshold depends on drawn width.
xdra vb ib_buf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.67 l=3.5 ad=0.19 as=0.19 pd=1.92 ps=1.92
xdrb vb ib_buf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.67 l=3.5 ad=0.19 as=0.19 pd=1.92 ps=1.92
xdrc vb ib_buf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.67 l=3.5 ad=0.19 as=0.19 pd=1.92 ps=1.92
xraa vb vb vm vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrab vb vb vm vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrac vb vb vm vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrba vm vm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbb vm vm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbc vm vm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the common-gate and cascode gates still while their sources jump
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* holds the follower bias to vin, against its wiring to vss
xcib ib_buf vin sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* DIP DETECTOR
* common-gate device and its rest sink, copies of the replica
xcg dd vb ds vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The sink diode is also the restore path: when vout rises, its current grows exponentially
* with the source node and returns the coupled charge.
xsk dsk dsk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsksw ds en_h dsk vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cd of 4 pF, top plate on the detector node
xcd ds vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* turn-around mirror 1:1, then 1:10 onto the pass gate
xpm1 dd dd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm2 dn dd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm1 dn dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Ten separate copies of the diode's own geometry. The kit's threshold depends on the drawn width,
* so one wide device gave 9 to 15 times over the corners, and copies made with m would share one
* mismatch draw.
xnm2a dc dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm2b dc dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm2c dc dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm2d dc dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm2e dc dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm2f dc dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm2g dc dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm2h dc dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm2i dc dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm2j dc dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode on vb, so the copy sits at the diode's drain voltage and not at the pass gate's
xnc gate vb dc vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4

* POWER-DOWN
xoffb ib_buf en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofff ib_fol en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the pass device off
xoffg gate en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffdd dd en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffvb vb en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffvm vm en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The detector node is parked at vin, not at ground, with its sink opened. After enable it falls
* through the sink diode, so Cd is charged from above and not through the common-gate device and
* its mirror; parked at ground it pulled the pass gate 0.15 V below vin after enable at ff_hot.
xoffds ds en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffdsk dsk en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffdn dn en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends blevreg_buffer
