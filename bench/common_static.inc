* SUPPLIES AND REFERENCE
vin vin 0 dc {vdd} ac 0
vaon vaon 0 {vaon}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 10k

* TRIM CODE 100
rt2 trim2 vaon 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* OUTPUT CAPACITOR
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=1000

* REGULATOR, cmp and bok loaded by the shifters' next stage
xdut vin 0 vout vref vaon en ss_rel cmp bok lim trim0 trim1 trim2 blevreg
ccmp cmp 0 5f
cbok bok 0 5f
clim lim 0 5f
