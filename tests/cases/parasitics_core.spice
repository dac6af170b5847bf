* blevreg_core, extracted by Magic
.subckt blevreg_other vin vss
C0 ea vss 1e-12
.ends blevreg_other
.subckt blevreg_core vin vss vout gate
X0 xota_x xota_vcn ea vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=0.5
C0 ea vin 30e-15
C1 ea vss 20e-15
C2 ea gate 10e-15
C3 ea xota_x 2e-15
C4 ea xota_vcn 4e-15
C5 vss ea 5e-15
C6 xota_x vout 50e-15
C7 xota_x vss 8e-15
C8 xota_x xota_vcn 3e-15
C9 xota_x isense 1.5f
C10 vin vss 400e-15
X1 xota_tref xota_tref vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
X2 xota_tref vin sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C12 xota_tref vss 5e-15
C13 xota_vcn vin 3e-15
X3 xota_sa xota_sa xota_sa xota_sa sky130_fd_pr__pfet_g5v0d10v5 ad=0.36 pd=2.79 as=0.36 ps=2.79 w=2.5 l=1
C11 ea ea 7e-15
.ends blevreg_core
