blevreg buffer: follower gate pole, headroom, dip detector and its restore path
* the drawn core's leaf, as its schematic: its own rows judge the block alone
.include ../circuit/blevreg_buffer.spice
.csparam vsupply = {vdd}

* SUPPLY AND ENABLES
vin vin 0 {vdd}
ren en_h vin 1k
renb en_hb 0 1k

* FOLLOWER ON THE PASS DEVICE
* ea comes through the OTA's output resistance; vout is held through 1 ohm beside the 1 nF
vsupply vin vin_buf 0
xbuf vin_buf 0 ea gate vout ib_buf ib_fol en_h en_hb blevreg_buffer
xpass vin gate vout isense vout blevreg_pass
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=1000
vhold vout_src 0 1.8
rhold vout_src vout 1
vea ea_src 0 dc 2.4 ac 1
rea ea_src ea 10meg
ibias ib_buf 0 1u
* stand-ins for the OTA: a 1 uA tail copy plus a 1:1 copy of isense, as the OTA makes it
vfol ib_fol ib_fol_sink 0
itail ib_fol_sink 0 1u
xsense isense isense 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsense_copy ib_fol_sink isense 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* HEADROOM, ea at 0.3 V with the follower at its 10 mA current
xhead vin 0 ea_head gate_head vout_head ib_buf_head ib_fol_head en_h en_hb blevreg_buffer
vea_head ea_head_src 0 0.3
rea_head ea_head_src ea_head 10meg
vhold_head vout_head 0 1.8
ibias_head ib_buf_head 0 1u
ifol_head ib_fol_head 0 51u

* DETECTOR ON A VOUT DIP
* ea at vin turns the follower off and vdip_gate holds the gate at its rest voltage, so vdip_vss
* carries only detector current and any change of current through vdip_gate is the detector's
xdip vin vss_dip ea_dip gate_dip vout_dip ib_buf_dip ib_fol_dip en_h en_hb blevreg_buffer
vdip_vss vss_dip 0 0
rea_dip ea_dip vin 1k
vdip_gate vin gate_dip 0
vdip vout_dip_src 0 dc 1.8 ac 0 pwl(0 1.8 2u 1.8 2.1u 1.6)
rdip vout_dip_src vout_dip 10
ibias_dip ib_buf_dip 0 1u
ifol_dip ib_fol_dip 0 1.1u

* DETECTOR AFTER A SOFT START
xrise vin 0 ea_rise vin vout_rise ib_buf_rise ib_fol_rise en_h en_hb blevreg_buffer
rea_rise ea_rise vin 1k
vrise vout_rise_src 0 pwl(0 0 2u 0 7u 1.8)
rrise vout_rise_src vout_rise 10
ibias_rise ib_buf_rise 0 1u
ifol_rise ib_fol_rise 0 1.1u

* POWER-DOWN, ea held at vin as the OTA holds it, vout discharged
vsupply_off vin vin_off 0
xoff vin_off 0 ea_off gate_off 0 ib_buf_off ib_fol_off en_h_off en_hb_off blevreg_buffer
ren_off en_h_off 0 1k
renb_off en_hb_off vin 1k
rea_off ea_off vin 1k

.control
* Figures are echoed in the plot that measured them, and values needed later are copied into
* variables, because a meas vector lives only in its own plot. A failed meas leaves no vector,
* so the echo or copy after it stops the run.

* OPERATING POINTS OF THE FOLLOWER
dc vea 0 $&vsupply 2m
let ipass = i(vhold)
meas dc ea_rest find v(ea) when ipass=20u
meas dc ea_light find v(ea) when ipass=0.1m
meas dc ea_full find v(ea) when ipass=10m
meas dc gate_rest find v(gate) when ipass=20u
meas dc gate_mid find v(gate) when ipass=5m
meas dc fol_full find i(vfol) when ipass=10m
set ea_rest = $&ea_rest
set ea_light = $&ea_light
set ea_full = $&ea_full
let hold_rest = vsupply - gate_rest
let hold_mid = vsupply - gate_mid
set hold_rest = $&hold_rest
set hold_mid = $&hold_mid
set fol_full = $&fol_full

* DIP AND SOFT START
* the gate of the dip case is held at its rest voltage, so the detector sees its own drain bias
alter vdip_gate dc = $hold_rest
alter vea dc = $ea_rest
tran 1n 12u 0 2n
meas tran det_rest find i(vdip_vss) at=1.9u
meas tran det_sink_rest find i(vdip_gate) at=1.9u
meas tran det_peak max i(vdip_vss) from=2u to=3u
meas tran det_sink_peak max i(vdip_gate) from=2u to=3u
meas tran det_sink_charge integ i(vdip_gate) from=2u to=2.15u
meas tran ds_rest find v(xrise.ds) at=1.9u
meas tran ds_end find v(xrise.ds) at=7u
let ds_band = ds_rest + 0.02
if ds_end gt ds_band
  meas tran ds_back when v(xrise.ds)=ds_band fall=1 from=7u
  let restore_us = (ds_back - 7e-6)*1e6
else
  let restore_us = 0
end
let det_rest_ua = det_rest*1e6
let det_peak_ua = det_peak*1e6
let det_sink_peak_ua = (det_sink_peak - det_sink_rest)*1e6
let det_charge_pc = (det_sink_charge - det_sink_rest*150e-9)*1e12
echo "det_rest_ua = $&det_rest_ua"
echo "det_peak_ua = $&det_peak_ua"
echo "det_sink_peak_ua = $&det_sink_peak_ua"
echo "det_charge_pc = $&det_charge_pc"
echo "restore_us = $&restore_us"

* REST AND POWER-DOWN CURRENT
op
let ibuf_rest_ua = i(vsupply)*1e6
let ibuf_own_ua = (i(vsupply) - i(vfol) - 1e-6)*1e6
let ipd_na = i(vsupply_off)*1e9
let pd_gate_v = v(gate_off)
echo "ibuf_rest_ua = $&ibuf_rest_ua"
echo "ibuf_own_ua = $&ibuf_own_ua"
echo "ipd_na = $&ipd_na"
echo "pd_gate_v = $&pd_gate_v"

* GATE POLE AT 0.1 AND 10 MA
* The pole is read where the phase reaches -45 degrees. The sense share through ib_fol lowers
* the low-frequency gain and lifts it again above its mirror poles, so a -3 dB point reads high.
alter vea dc = $ea_light
ac dec 40 10k 10g
let gain = db(v(gate)/v(ea))
let phase = 180/pi*cph(v(gate)/v(ea))
meas ac gain_light find gain at=10k
meas ac fgate_light when phase=-45 fall=1
let fgate_0p1ma_mhz = fgate_light/1e6
echo "fgate_0p1ma_mhz = $&fgate_0p1ma_mhz"
echo "gate_gain_0p1ma_db = $&gain_light"

alter vea dc = $ea_full
ac dec 40 10k 10g
let gain = db(v(gate)/v(ea))
let phase = 180/pi*cph(v(gate)/v(ea))
meas ac gain_full find gain at=10k
meas ac fgate_full when phase=-45 fall=1
let fgate_10ma_mhz = fgate_full/1e6
echo "fgate_10ma_mhz = $&fgate_10ma_mhz"
echo "gate_gain_10ma_db = $&gain_full"

* DETECTOR POLES AT REST AND 5 MA
* transconductance from vout to the gate sink, gate held where the loop puts it
alter vdip ac = 1
alter vdip_gate dc = $hold_rest
ac dec 40 1k 10g
let gdet = mag(i(vdip_gate)/v(vout_dip))
meas ac gdet_rest max gdet
let band = gdet_rest/sqrt(2)
meas ac fdet_low when gdet=band rise=1
meas ac fdet_high when gdet=band fall=last
let det_gm_us = gdet_rest*1e6
let det_corner_khz = fdet_low/1e3
let det_pole_rest_mhz = fdet_high/1e6
echo "det_gm_us = $&det_gm_us"
echo "det_corner_khz = $&det_corner_khz"
echo "det_pole_rest_mhz = $&det_pole_rest_mhz"

alter vdip_gate dc = $hold_mid
ac dec 40 1k 10g
let gdet = mag(i(vdip_gate)/v(vout_dip))
meas ac gdet_mid max gdet
let band = gdet_mid/sqrt(2)
meas ac fdet_mid when gdet=band fall=last
let det_pole_5ma_mhz = fdet_mid/1e6
echo "det_pole_5ma_mhz = $&det_pole_5ma_mhz"

* HEADROOM
alter ifol_head dc = $fol_full
op
let gate_low_v = v(gate_head)
let pass_vsg_v = vsupply - v(gate_head)
echo "gate_low_v = $&gate_low_v"
echo "pass_vsg_v = $&pass_vsg_v"
.endc
.end
