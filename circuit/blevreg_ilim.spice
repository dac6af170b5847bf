.subckt blevreg_ilim vin vss vout isl lim_g ib_lim en_h en_hb lim_h
* STAGING ONLY: the limiter is not designed yet. lim_g rests at vin and lim_h low.
xoffg lim_g vss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofflim lim_h vin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdib ib_lim ib_lim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
rsl isl vout 1k
.ends blevreg_ilim
