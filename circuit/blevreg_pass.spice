.subckt blevreg_pass vin gate vout isense isl
* pass device, 200 fingers of 20 um
xpass vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4000 l=0.5 nf=200 ad=1160 as=1160 pd=4116 ps=4116
* sense copy 1:200
xsense isense gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* limiter sense copy 1:200, one finger; its drain is held at vout by the limiter
xsl isl gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends blevreg_pass
