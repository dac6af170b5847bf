.subckt blevreg_pgcomp vin vss inp inn ib_cmp en_h en_hb cmp_h

* BIAS MIRROR
* bias diode, 1 uA from the bias block
xpbias ib_cmp ib_cmp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, 0.5 uA
xptail tail ib_cmp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage load, 0.2 uA
xpload stage2 ib_cmp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INPUT PAIR
* weak inversion, large area for offset
xpinp diode inp tail vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xpinn stage1 inn tail vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* MIRROR LOAD WITH HYSTERESIS
* The output side mirrors at 0.95 while cmp_h is high and at 1.055 while it is low,
* which gives about 10 mV of hysteresis centred near zero.
* diode, reference ratio 1
xndiode diode diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output side, ratio 0.95
xnmirror stage1 diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.8 l=4 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
* switched extra, ratio 0.105
xnhyst stage1 diode hyst vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hysteresis switch, on while cmp_h is low
xnhystsw hyst stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SECOND STAGE
* common source, small to keep stage1 fast
xnstage2 stage2 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT INVERTER
* rail-to-rail input, no static current
xpout cmp_h stage2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnout cmp_h stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DISABLE
* mirror gate to vin, tail and load off
xpoffbias ib_cmp en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mirror gate to ground
xnoffdiode diode en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* first stage output to ground
xnoffstage1 stage1 en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter input high, cmp_h low
xpoffstage2 stage2 en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE LOADS
cw_ib ib_cmp vss 10f
cw_inp inp vss 10f
cw_inn inn vss 10f
cw_cmp cmp_h vss 5f
.ends blevreg_pgcomp
