bias good through supply edges and brown-outs
* the drawn core's leaf, as its schematic: its own rows judge the block alone
.include ../circuit/blevreg_bias.spice

* EDGE CASE
* vdd (5.5 V) to 3.0 V and back at 1 V/us, the datasheet's fastest supply edge
.param fall_end = {5u + (vdd - 3.0) * 1u}
.param rise_end = {12.5u + (vdd - 3.0) * 1u}
vvin1 vin1 0 pwl(0 {vdd} 5u {vdd} {fall_end} 3.0 12.5u 3.0 {rise_end} {vdd})
ven1 en1 0 pwl(0 0 1u 0 1.01u {vdd})
venb1 enb1 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
xbias1 vin1 0 en1 enb1 ota1 buf1 cmp1 lim1 bok1 blevreg_bias
cbok1 bok1 0 5f
xlota1 ota1 ota1 vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbuf1 buf1 buf1 vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp1 cmp1 cmp1 vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xllim1 lim1 lim1 vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FAST BROWN-OUT CASE
* 3.0 to 2.2 V at 1 V/us, 10 us low, back at 1 V/us
vvin2 vin2 0 pwl(0 3.0 5u 3.0 5.8u 2.2 15.8u 2.2 16.6u 3.0)
ven2 en2 0 pwl(0 0 1u 0 1.01u 3.0)
venb2 enb2 0 pwl(0 3.0 1u 3.0 1.01u 0)
xbias2 vin2 0 en2 enb2 ota2 buf2 cmp2 lim2 bok2 blevreg_bias
cbok2 bok2 0 5f
xlota2 ota2 ota2 vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbuf2 buf2 buf2 vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp2 cmp2 cmp2 vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xllim2 lim2 lim2 vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SLOW BROWN-OUT CASE
* 3.0 to 2.2 V and back at 1 V per 100 us
vvin3 vin3 0 pwl(0 3.0 5u 3.0 85u 2.2 95u 2.2 175u 3.0)
ven3 en3 0 pwl(0 0 1u 0 1.01u 3.0)
venb3 enb3 0 pwl(0 3.0 1u 3.0 1.01u 0)
xbias3 vin3 0 en3 enb3 ota3 buf3 cmp3 lim3 bok3 blevreg_bias
cbok3 bok3 0 5f
xlota3 ota3 ota3 vin3 vin3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbuf3 buf3 buf3 vin3 vin3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp3 cmp3 cmp3 vin3 vin3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xllim3 lim3 lim3 vin3 vin3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=gear

.control
save v(vin1) v(bok1) v(vin2) v(bok2) v(vin3) v(bok3)
tran 5n 180u 0 20n
let level1 = v(bok1) / v(vin1)
let level2 = v(bok2) / v(vin2)
let level3 = v(bok3) / v(vin3)

* EDGE CASE
* lowest bok as a fraction of vin from before the fall to 5 us after the rise
meas tran edge_bok_min min level1 from=4u to=20u
print edge_bok_min

* FAST BROWN-OUT CASE
* 1 only if bok is high before the fall, low at the end of the low stretch, and high again at the end
meas tran fast_before min level2 from=4u to=5u
meas tran fast_low max level2 from=14u to=15.8u
meas tran fast_after min level2 from=170u to=180u
let brownout_fast = (fast_before gt 0.5) * (fast_low lt 0.5) * (fast_after gt 0.5)
print brownout_fast

* SLOW BROWN-OUT CASE
meas tran slow_before min level3 from=4u to=5u
meas tran slow_low max level3 from=85u to=95u
meas tran slow_after min level3 from=178u to=180u
let brownout_slow = (slow_before gt 0.5) * (slow_low lt 0.5) * (slow_after gt 0.5)
print brownout_slow

* trip and return levels of both ramps, for the record
meas tran vin_trip find v(vin3) when level3=0.5 fall=1 from=5u
meas tran vin_return find v(vin3) when level3=0.5 rise=1 from=95u
meas tran vin_trip_fast find v(vin2) when level2=0.5 fall=1 from=5u
meas tran vin_return_fast find v(vin2) when level2=0.5 rise=1 from=15.8u
print vin_trip vin_return vin_trip_fast vin_return_fast
.endc

.end
