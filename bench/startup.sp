bias start-up after enable and after a supply ramp
* the drawn core's leaf, as its schematic: its own rows judge the block alone
.include ../circuit/blevreg_bias.spice

* ENABLE CASE
vvin1 vin1 0 {vdd}
ven1 en1_src 0 pwl(0 0 1u 0 1.01u {vdd})
venb1 enb1_src 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
ren1 en1_src en1 1k
renb1 enb1_src enb1 1k
xbias1 vin1 0 en1 enb1 ota1 buf1 cmp1 lim1 bok1 blevreg_bias
cbok1 bok1 0 5f

* next-stage diodes
vmota1 ota1 ota1_m 0
xlota1 ota1_m ota1_m vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmbuf1 buf1 buf1_m 0
xlbuf1 buf1_m buf1_m vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmcmp1 cmp1 cmp1_m 0
xlcmp1 cmp1_m cmp1_m vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xllim1 lim1 lim1 vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SUPPLY RAMP CASE
vvin2 vin2 0 pwl(0 0 5u {vdd})
ren2 vin2 en2 1k
renb2 enb2 0 1k
xbias2 vin2 0 en2 enb2 ota2 buf2 cmp2 lim2 bok2 blevreg_bias
cbok2 bok2 0 5f

* next-stage diodes
vmota2 ota2 ota2_m 0
xlota2 ota2_m ota2_m vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmbuf2 buf2 buf2_m 0
xlbuf2 buf2_m buf2_m vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmcmp2 cmp2 cmp2_m 0
xlcmp2 cmp2_m cmp2_m vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xllim2 lim2 lim2 vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The trapezoidal rule rang in the load diode's current for microseconds after the
* bias had settled, and the last 95% crossing landed on the next breakpoint (3.995 us at
* ff_cold and ss_5v5_cold against 0.20 us with Gear).
.option method=gear

.control
save v(vin1) v(en1) v(bok1) v(vin2) i(vmota1) i(vmota2)
tran 1n 10u 0 5n
let iota1 = -i(vmota1)
let iota2 = -i(vmota2)
let half = v(vin1)[0] / 2

* ENABLE CASE
meas tran ib1_final avg iota1 from=9.5u to=10u
let level1 = 0.95 * ib1_final
meas tran t_en when v(en1)=$&half rise=1
meas tran t_ib1 when iota1=$&level1 cross=last
meas tran t_bok when v(bok1)=$&half rise=1
let settle_us = (t_ib1 - t_en) * 1e6
let bok_delay_us = (t_bok - t_en) * 1e6
let ib_ota_ua = ib1_final * 1e6
print settle_us bok_delay_us ib_ota_ua

* SUPPLY RAMP CASE
* Time is counted from vin crossing 2.7 V, where bok_h may first rise and the sequencer
* starts its wait. The bias usually settles below that, which reads as zero.
meas tran ib2_final avg iota2 from=9.5u to=10u
let level2 = 0.95 * ib2_final
meas tran t_vin when v(vin2)=2.7 rise=1
meas tran t_ib2 when iota2=$&level2 cross=last
meas tran ready_vin find v(vin2) when iota2=$&level2 cross=last
let settle_us = max(t_ib2 - t_vin, 0) * 1e6
let ib_ota_ua = ib2_final * 1e6
print settle_us ib_ota_ua ready_vin
.endc

.end
