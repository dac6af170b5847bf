level shifters

* SWITCHING CASE
* One up-shifter and one down-shifter with their next stages, driven through 1 kohm from
* sources with 2 ns edges. The case is placed once at the corner's own supplies and once
* at each crossing of the vin and vaon ranges, since the two supplies are independent.
.subckt shift_case high aon upin upout upoutb downin downout vinx=3.3 vaonx=1.8
vupsrc upsrc 0 pwl(0 0 1u 0 1.002u {vaonx} 2u {vaonx} 2.002u 0 3u 0 3.002u {vaonx} 4.5u {vaonx} 4.502u 0)
rupsrc upsrc upin 1k
xup high aon 0 upin upout upoutb blevreg_lsup

* 20 fF gate load on each output
xupload_p upload upout high high sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=1 nf=1 ad=1.3 as=1.3 pd=9.58 ps=9.58
xupload_n upload upout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xuploadb_p uploadb upoutb high high sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=1 nf=1 ad=1.3 as=1.3 pd=9.58 ps=9.58
xuploadb_n uploadb upoutb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

vdownsrc downsrc 0 pwl(0 0 1u 0 1.002u {vinx} 2u {vinx} 2.002u 0 3u 0 3.002u {vinx} 4.5u {vinx} 4.502u 0)
rdownsrc downsrc downin 1k
xdown high aon 0 downin downout blevreg_lsdown
xdownload downout 0 0 aon aon downbuf sky130_fd_sc_hd__buf_2
.ends shift_case

* SUPPLIES
vhigh high_own 0 {vdd}
vaon aon_own 0 {vaon}
vhigh_5v5 high_5v5 0 5.5
vaon_1v6 aon_5v5 0 1.6
vhigh_3v0 high_3v0 0 3.0
vaon_1v95 aon_3v0 0 1.95

xown high_own aon_own upin_own upout_own upoutb_own downin_own downout_own shift_case vinx={vdd} vaonx={vaon}
* highest vin with the lowest vaon, the up-shifter's weakest pull-down against its strongest load
x5v5 high_5v5 aon_5v5 upin_5v5 upout_5v5 upoutb_5v5 downin_5v5 downout_5v5 shift_case vinx=5.5 vaonx=1.6
* lowest vin with the highest vaon
x3v0 high_3v0 aon_3v0 upin_3v0 upout_3v0 upoutb_3v0 downin_3v0 downout_3v0 shift_case vinx=3.0 vaonx=1.95

* UP-SHIFTER POWER-UP
* vin ramps while vaon is absent
vrampup rampup 0 pwl(0 0 5u {vdd})
rrampin rampin 0 1k
xuppower rampup 0 0 rampin powerout poweroutb blevreg_lsup
xpowerload_p powerload powerout rampup rampup sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=1 nf=1 ad=1.3 as=1.3 pd=9.58 ps=9.58
xpowerload_n powerload powerout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* DOWN-SHIFTER POWER-UP
* vaon ramps while vin is absent
vrampaon rampaon 0 pwl(0 0 5u {vaon})
rrampdownin rampdownin 0 1k
xdownpower 0 rampaon 0 rampdownin powerdown blevreg_lsdown
xpowerdownload powerdown 0 0 rampaon rampaon powerdownbuf sky130_fd_sc_hd__buf_2

.control
save all
tran 0.5n 6u

* DELAYS
* Each case must switch both shifters both ways; an edge that never arrives fails its meas and voids the run.
foreach sfx _own _5v5 _3v0
  let upin_n = v(upin$sfx) / v(aon$sfx)
  let upout_n = v(upout$sfx) / v(high$sfx)
  let upoutb_n = v(upoutb$sfx) / v(high$sfx)
  let downin_n = v(downin$sfx) / v(high$sfx)
  let downout_n = v(downout$sfx) / v(aon$sfx)
  meas tran tup_in_rise when upin_n=0.5 rise=1
  meas tran tup_out_rise when upout_n=0.5 rise=1
  meas tran tup_in_fall when upin_n=0.5 fall=1
  meas tran tup_out_fall when upout_n=0.5 fall=1
  meas tran tupb_out_fall when upoutb_n=0.5 fall=1
  meas tran tupb_out_rise when upoutb_n=0.5 rise=1
  meas tran tdown_in_rise when downin_n=0.5 rise=1
  meas tran tdown_out_rise when downout_n=0.5 rise=1
  meas tran tdown_in_fall when downin_n=0.5 fall=1
  meas tran tdown_out_fall when downout_n=0.5 fall=1
  let lsup_delay_ns$sfx = max(max(tup_out_rise - tup_in_rise, tup_out_fall - tup_in_fall), max(tupb_out_fall - tup_in_rise, tupb_out_rise - tup_in_fall)) * 1e9
  let lsdown_delay_ns$sfx = max(tdown_out_rise - tdown_in_rise, tdown_out_fall - tdown_in_fall) * 1e9
  print lsup_delay_ns$sfx lsdown_delay_ns$sfx
end

* STATIC CURRENT AND POWER-UP
let supply = -(i(vhigh) + i(vaon)) * 1e6
meas tran static_high avg supply from=4u to=4.4u
meas tran static_low avg supply from=5.5u to=6u
meas tran lsup_out_at_powerup find v(powerout) at=6u
meas tran lsdown_out_at_powerup find v(powerdown) at=6u
let ls_static_ua = max(static_high, static_low)
print ls_static_ua
.endc
.end
