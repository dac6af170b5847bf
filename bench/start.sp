bias start from power-down, bok after a real enable
* the drawn core's leaf, as its schematic: its own rows judge the block alone
.include ../circuit/blevreg_bias.spice

vvin vin 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
venb enb_src 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
ren en_src en 1k
renb enb_src enb 1k
xbias vin 0 en enb ota buf cmp lim bok blevreg_bias
cbok bok 0 5f

* next-stage diodes
vmota ota ota_m 0
xlota ota_m ota_m vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbuf buf buf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp cmp cmp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xllim lim lim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=gear

.control
save v(vin) v(bok) i(vmota)
tran 2n 10u 0 10n

* A failing part raised bok and lost it again within a few microseconds, so bok is judged
* over the last 2 us and not at its first rise.
let bok_level = v(bok) / v(vin)
meas tran bok_low min bok_level from=8u to=10u
meas tran ib_end avg i(vmota) from=9u to=10u
let bok_up = bok_low gt 0.5
let ib_ota_ua = -ib_end * 1e6
print bok_up ib_ota_ua
.endc

.end
