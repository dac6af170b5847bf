.subckt blevreg_ota vin vss vref ref_ss fb ea vout ib_ota isense ib_fol lim_g en_h en_hb ss_h ss_hb

* FIXED BIAS
* ib_ota sets the fixed bias only, so the common-gate bias does not move with load
xpb ib_ota ib_ota vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpboff ib_ota en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOAD SHARE
* The sense current sets the tails, the follower and the current buffer's load share. Of the fixed
* 1.5 uA from ib_ota, 0.3 uA enters the sense diode and keeps its node fast at no load (1.2 uA took
* the no-load margin to 50 degrees, none to 33), and 1.2 uA has its own diode nfix, which feeds the
* buffer's rest current, the tails and the follower without passing the load share's copies.
xfixi nfix ib_ota vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=4 ad=1.39 as=1.39 pd=10.18 ps=10.18
xfixs isense ib_ota vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=4 ad=0.35 as=0.35 pd=3.38 ps=3.38
xnf nfix nfix vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The reference diode is a wide-swing pair: xcr copies the common-gate device's current density,
* so xns sits at the common-gate source voltage. A plain diode put 1 V across the reference
* against 0.2 V across the sink and lost 9% of the standing current.
xcr isense vcn xr vss sky130_fd_pr__nfet_g5v0d10v5 w=108 l=0.5 ad=31.3 as=31.3 pd=216.6 ps=216.6
xns xr isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=2 ad=18.6 as=18.6 pd=128.6 ps=128.6
* half of it into the tail diode, cascoded the same way, with about 1 uA fixed from nfix
xnsmc tref vcn ynsm vss sky130_fd_pr__nfet_g5v0d10v5 w=54 l=0.5 ad=15.7 as=15.7 pd=108.6 ps=108.6
xnsm ynsm isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.3 as=9.3 pd=64.6 ps=64.6
* The tails slew ea after the soft start and after an overshoot at no load. With 0.46 uA here
* ea fell at 0.12 V/us at ss_cold, and vout sagged out of the 2% band until 22.5 us after release.
xnft tref nfix vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=20 ad=0.73 as=0.73 pd=5.58 ps=5.58
* the rest of the follower's fixed 1.2 uA
xnff ib_fol nfix vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=20 ad=1.09 as=1.09 pd=8.08 ps=8.08
xnsoff isense en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt tref tref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptoff tref en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the sense current into the load share's PMOS diode, a twin of the load share's sink
xlsc pld vcn ylsd vss sky130_fd_pr__nfet_g5v0d10v5 w=54 l=0.5 ad=15.7 as=15.7 pd=108.6 ps=108.6
xlsd ylsd isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58

* TAILS
* 0.075 of the tail diode, about 0.05 uA each at no load and 2 uA at 10 mA. Wider tails put the
* main loop's zero above the local crossover at no load once the core was extracted.
xta sa tref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=4 ad=0.35 as=0.35 pd=3.38 ps=3.38
xtb sb tref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=4 ad=0.35 as=0.35 pd=3.38 ps=3.38

* CROSS-FED BOOST, K = 0.9 from each detector of one pair into the other tail
* Each mirror output has its own cascode on vcp, matched in density to the one on its diode, so
* both bottom devices see the same drain voltage whatever the tail node does. Uncascoded, the
* 2 to 4 V between diode and tail lifted K to about 0.94 at 3.3 V and 0.98 at 5.5 V.
xka1 nka1 qa1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=2 ad=1.3 as=1.3 pd=9.58 ps=9.58
xka2 nka2 qa2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=2 ad=1.3 as=1.3 pd=9.58 ps=9.58
xkb1 nkb1 qb1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=2 ad=1.3 as=1.3 pd=9.58 ps=9.58
xkb2 nkb2 qb2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=2 ad=1.3 as=1.3 pd=9.58 ps=9.58
xkca1 sb vcp nka1 vin sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=1 ad=1.3 as=1.3 pd=9.58 ps=9.58
xkca2 sb vcp nka2 vin sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=1 ad=1.3 as=1.3 pd=9.58 ps=9.58
xkcb1 sa vcp nkb1 vin sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=1 ad=1.3 as=1.3 pd=9.58 ps=9.58
xkcb2 sa vcp nkb2 vin sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=1 ad=1.3 as=1.3 pd=9.58 ps=9.58

* INPUT PAIRS, weak inversion, wells tied to their tails
xa1 a1 ref_ss sa sa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa2 a2 fb sa sa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb1 b1 ref_ss sb sb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb2 b2 fb sb sb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PAIR LOADS
xna1 a1 a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna2 a2 a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 b1 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 b2 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS COPIES OF EACH BRANCH
xma1 pa1 a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2 pa2 a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 pb1 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 pb2 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa1 pa1 pa1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpa2 pa2 pa2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb1 pb1 pb1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb2 pb2 pb2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* DIFFERENCE DETECTORS
* q*1 carries (I1 - I2) when positive, q*2 carries (I2 - I1); each node is pulled down by one branch
* and up by a copy of the other, and its diode takes only the excess. The copies are 30% large, so the
* detectors stay off at balance and the boost sleeps whatever the systematic offset.
* The sinks are cascoded on vbn, which holds their drains near the pair diodes' voltage.
xsa1 nsa1 a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsca1 qa1 vbn nsa1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xua1 qa1 pa2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=2 ad=1.9 as=1.9 pd=13.58 ps=13.58
xqa1 nqa1 qa1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqca1 qa1 vcp nqa1 vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsa2 nsa2 a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsca2 qa2 vbn nsa2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xua2 qa2 pa1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=2 ad=1.9 as=1.9 pd=13.58 ps=13.58
xqa2 nqa2 qa2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqca2 qa2 vcp nqa2 vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsb1 nsb1 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscb1 qb1 vbn nsb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xub1 qb1 pb2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=2 ad=1.9 as=1.9 pd=13.58 ps=13.58
xqb1 nqb1 qb1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqcb1 qb1 vcp nqb1 vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsb2 nsb2 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscb2 qb2 vbn nsb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xub2 qb2 pb1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=2 ad=1.9 as=1.9 pd=13.58 ps=13.58
xqb2 nqb2 qb2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqcb2 qb2 vcp nqb2 vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CASCODE BIAS
* vbn is two NMOS diodes high. vcp sits one PMOS diode and 0.15 V below vin, so the K mirrors keep
* 0.15 V or more across their bottom devices and the tail nodes keep their room at 3.0 V.
xbp vbn ib_ota vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 vbn vbn nbm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1 nbm nbm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpd ncp ncp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcp ncp vcp vss sky130_fd_pr__res_high_po_0p35 l=300
xcps vcp nbm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold capacitors, vbn to vss and vcp to vin
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcvcp vcp vin sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* PMOS gate holds, each more than the net's wiring to vss, so a 1 V/us supply edge
* carries these gates with vin
xcncp ncp vin sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcncpf ncpf vin sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcvcl vcl vin sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcprc prc vin sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcnrf nrf vin sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* OUTPUT BRANCH
* pull-up from the ref_ss side, pull-down from the fb side, twice each pair
xoua ea pa1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xoub ea pb1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xoda x a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xodb x b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CURRENT BUFFER
* Cc of 1.6 pF enters at the common-gate source. With about 0.65 pF on ea the local loop gains r
* of about 2.4, and the standing current keeps its pole above the local crossover. The top plate
* is on x, so the bottom plate's substrate capacitance sits on vout.
xcas ea vcn x vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcc x vout sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* STANDING CURRENT
* Rest part, 0.6 uA: one NMOS pair from nfix and one PMOS pair, both in strong inversion.
* The diode stack xrpd, xrpdc gives the cascode gate, so xrps's drain sits at xrpd's.
xrsns x nfix vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=20 ad=0.73 as=0.73 pd=5.58 ps=5.58
xrsnd nrc nfix vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=20 ad=0.73 as=0.73 pd=5.58 ps=5.58
xrsnc prc vcn nrc vss sky130_fd_pr__nfet_g5v0d10v5 w=54 l=0.5 ad=15.7 as=15.7 pd=108.6 ps=108.6
xrpd prm prm vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpdc prc prc prm prm sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrps prs prm vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpc ea prc prs prs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Load share, half the sense current, 25 uA at 10 mA. The sink copies the sense diode directly, as
* a twin of xlsd, so it leads the source at loop frequencies and the source never limits first.
xlns x isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xlpd pld pld vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5.75 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlps ea pld vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5.75 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcb vcn ib_ota vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode gate bias, long diode
xcn vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
* Hold capacitor to vss, behind 50 kohm. The sources of xcas, xcr and xnsmc fall by 0.1 to 0.3 V
* in a load step and pull vcn through their gate capacitance. Tied straight to vcn, the capacitor
* held vcn within 8 mV but took the 10 mA phase margin from 61 to 32 degrees (loop, tt), because
* xcr and xnsmc then pass the sense current to tref at full speed. Behind the resistor vcn still
* floats near the loop's crossing.
xrvcn vcn vcnh vss sky130_fd_pr__res_high_po_0p35 l=50
xcvcn vcnh vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* EA CLAMP
* Stops ea where the pass device is off, so the OTA never has to slew back from the rail after a
* load release. The reference is a replica stack at about 0.05 uA. The pass replica is 1/20 of the
* pass width, so it stands for about 1 uA of pass current at its own drain voltage. At 5.5 V the
* pass drain sits 3 V lower and draws 4 to 5 times that, so the follower replica runs at about a
* twentieth of the follower's current density for margin. The clamp and its replica are long to
* keep ea's drain voltage from moving the clamp level.
xrep_pass nrp nrp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=58 as=58 pd=206 ps=206
xrep_fol nrf nrf nrp nrp sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrep_clp vcl vcl nrf nrf sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_sink vcl nbm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclp nclp vcl ea ea sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* At 3.0 V and slow-cold the stack runs out of headroom, vcl bottoms at ground and the clamp
* level only rises, which is the safe side.

* FOLLOWER BOOST COPY
* one tail's worth of current plus the sense reference, drawn from the buffer's mirror
xfa1 ib_fol a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfa2 ib_fol a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* plus the sense current, so the follower pole stays above the local loop at full load
xfs ib_fol isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=2 ad=18.6 as=18.6 pd=128.6 ps=128.6

* VOUT PULL-DOWN ON RELEASE
* fed by the excess of the ref_ss side of pair B, 50 times
xpd1 pdn qb1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpd2 pdn pdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 vout pdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=5 ad=14.5 as=14.5 pd=60 ps=60
xpdoff pdn en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD BEFORE SOFT START
* ea stays at vin until ss_h rises, so the follower keeps the pass gate at vin while the bias and
* the OTA come up. The clamp's drain is open for as long, so it does not fight the hold, while its
* replica stack settles. At ss_h the clamp then pulls ea straight down to the edge of conduction.
xeaoff ea ss_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclsw nclp ss_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS PRECHARGE
* While en_h is high and ss_h low, each hold capacitor gets copies of its own bias branch in
* parallel, so it charges within the bias wait and sits at its final voltage at ss_h. The
* copies take m of the branch's own geometry, because the kit's threshold depends on drawn
* width: wider single devices left vcn 0.11 V and vbn 0.13 V low at ss_rel (wakeup, tt).
* At ss_h the copies are cut off and draw nothing.
* vcn, 20 copies; the copied diode's gate sits behind xrvcn, so its channel does not load vcn
xcbf vcnp ib_ota vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbfsw vcn ss_h vcnp vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnfsw vcn ss_hb vcnf vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnf vcnf vcnh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 m=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* vbn, 10 copies, with its own lower diode nbmf
xbpf vbnp ib_ota vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpfsw vbn ss_h vbnp vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnfsw vbn ss_hb vbnf vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2f vbnf vbn nbmf vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1f nbmf nbmf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcp, 3 copies, sink on nbmf. Each copy has its own full resistor, because a tenth of the
* resistor left vcp 36 mV low at ss_rel (ss_hot) through the heads' share of the drop. The
* switch sits on vin, where its gate has the whole supply; below the resistors it had only
* 1.6 V at 3.0 V and left vcp 24 mV low (ss_hot).
xcpfsw vcpt ss_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpdf ncpf ncpf vcpt vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcpfa ncpf vcp vss sky130_fd_pr__res_high_po_0p35 l=300
xrcpfb ncpf vcp vss sky130_fd_pr__res_high_po_0p35 l=300
xrcpfc ncpf vcp vss sky130_fd_pr__res_high_po_0p35 l=300
xcpsf vcp nbmf ncps vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpssw ncps ss_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
xdis vout en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bias and mirror gates to the rails
xcnoff vcn en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbnoff vbn en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbmoff nbm en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcloff vcl en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcpoff vcp en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa1off a1 en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa2off a2 en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1off b1 en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2off b2 en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqa1off qa1 en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqa2off qa2 en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqb1off qb1 en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqb2off qb2 en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SOFT START
* the switch opens whenever the clamp holds, so vref sees no load in power-down
xsw vref ss_h rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrss rs ref_ss vss sky130_fd_pr__res_high_po_0p35 l=330
xcss ref_ss vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xclamp ref_ss ss_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EA SHUNT
* to vin, 0.23 pF, so ea follows vin for supply rejection. Extraction adds about 68 fF on ea, and the
* limiter's Miller capacitor adds 0.1 pF to lim_g, which rests near vin. 10.6 um keeps the MIM area on
* ea at that of the 12.75 um shunt before it: 10.3 um took the gain margin at 1 mA to 10.8 dB at
* ss_hot, 11 um left 46.2 degrees at no load at ff_hot (loop, extracted core).
xc1 ea vin sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
* CURRENT LIMIT
* The limiter's pull-up on ea, off at rest with lim_g at vin. It must beat the OTA's boosted
* pull-down at the short's first edge.
xlimpu ea lim_g vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Miller capacitor of the limiter loop. In a short the OTA's pull-down grows with the sense current,
* and it keeps ea a low-impedance node inside the limiter loop so that growth cannot run away.
xclm ea lim_g sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Soft restart: an eightieth of the pull-up's current discharges ref_ss, so while the limiter
* holds the pass current the reference falls toward where vout is, and the output comes back
* through the soft start when the short ends. A tenth or a fortieth left the OTA below the limit
* at ff_hot after the short's first edge, where it oscillated on its own for up to 3 us.
xrscp nrs lim_g vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrsd nrs nrs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsk ref_ss nrs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends blevreg_ota
