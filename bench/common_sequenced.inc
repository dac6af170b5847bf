* REFERENCE
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 10k

* CLOCK AND RESET
vclk clksrc 0 pulse(0 {vaon} 0.1u 5n 5n 120n 250n)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 0.5u 0 0.505u {vaon})
rrst rstsrc rst_n 1k
rpd pdsrc pd 1k

* TRIM CODE 100
rt2 trim2 vaon 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xseq clk rst_n pd bok cmp en ss_rel pg vaon 0 blevreg_seq_aon
xdut vin 0 vout vref vaon en ss_rel cmp bok lim trim0 trim1 trim2 blevreg
* lim goes to the SoC, loaded as one gate
clim lim 0 5f
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=1000
