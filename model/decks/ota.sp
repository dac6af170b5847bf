blevreg OTA tails, current buffer and follower bias against input error and sense current
* the drawn core's leaves as their schematics, as in the OTA's own testbench
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/blevreg_bias.spice
.include @ROOT@/circuit/blevreg_ota.spice
.include @ROOT@/circuit/blevreg_buffer.spice

vin vin 0 {vdd}
vaon vaon 0 {vaon}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 10k
xls_en vin vaon 0 vaon en_h en_hb blevreg_lsup
xls_ss vin vaon 0 vaon ss_h ss_hb blevreg_lsup

* OTA with its own bias, loaded by the buffer and the pass device; vout is held
xbias vin 0 en_h en_hb ib_ota ib_buf ib_cmp ib_lim bok_h blevreg_bias
xota vin 0 vref ref_ss fb ea vout ib_ota isense ib_fol vin en_h en_hb ss_h ss_hb blevreg_ota
vfol ib_fol ib_fol_buf 0
xbuffer vin 0 ea gate vout ib_buf ib_fol_buf en_h en_hb blevreg_buffer
xpass vin gate vout isense_pass vout blevreg_pass
vsense isense_pass 0 0
vout vout 0 1.8
xcmpload vin ib_cmp ib_cmp vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimload vin ib_lim ib_lim vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbok bok_h 0 5f

* the pass device's sense current, stood in by a source into the reference
isense vin isense dc 0
verr fb ref_ss 0

.control
* One operating point a case: a DC sweep of this circuit took minutes, each point after a
* pseudo-transient start takes about a second.
save @m.xota.xfa1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xota.xfa2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xota.xrsns.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xota.xlns.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xbuffer.xsb.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xbuffer.xsf.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xbuffer.xcg.msky130_fd_pr__nfet_g5v0d10v5[id]
optran 0 0 0 100n 100u 0
foreach sense @SENSE@
  alter isense dc = $sense
  foreach error @ERROR@
    alter verr dc = $error
    op
    let tail = @m.xota.xfa1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xota.xfa2.msky130_fd_pr__nfet_g5v0d10v5[id]
    let standing = @m.xota.xrsns.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xota.xlns.msky130_fd_pr__nfet_g5v0d10v5[id]
    let floor = abs(@m.xbuffer.xsb.msky130_fd_pr__pfet_g5v0d10v5[id])
    let boost_copy = abs(@m.xbuffer.xsf.msky130_fd_pr__pfet_g5v0d10v5[id])
    let detector = @m.xbuffer.xcg.msky130_fd_pr__nfet_g5v0d10v5[id]
    echo "ota $sense $error $&tail $&standing $&floor $&boost_copy $&detector"
  end
end
.endc
.end
