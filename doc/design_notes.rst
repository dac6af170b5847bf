Design notes
============

Failures met while designing, each with its cause and the fix taken. Figures
name the bench and corner that showed them.

Loop
----

- **OTA tail reference left open.** The first OTA netlist named its tail diode
  ``pb`` and never joined it to the ``ib_ota`` port, so the tails ran at 0.16 uA
  from the sense share alone (stand-in bias, tt). The diode now sits on
  ``ib_ota``.
- **Local loop through Cc rang at light load.** With the ea capacitance well
  below Cc (Cc = 1.8 pF, about 0.1 pF on ea) the loop vout, Cc, common-gate
  device, ea, follower, pass device is a two-integrator loop whose damping is
  about (1/2Cc) sqrt(gmc C1 CL / gm_pass). At 0.1 mA this is below 0.1, and the
  regulator oscillated from its operating point (tt). The ea capacitor was
  raised to the size of Cc.
- **Narrow output mirrors woke the boost at balance.** Output mirrors of half
  width gave a 1.7:1 copy instead of 0.5:1, so the pair ran 2:1 unbalanced and
  the difference detectors fed the tails at rest (tails at 3 times Ib, tt). The
  output copies are now 1:1 unit devices, and the detector copies are 30% large
  so the boost sleeps within that imbalance.
- **Slew assist destabilised the 5 mA plateau.** Four times the detector excess
  driven into ea and into the common-gate node raised the small-signal gain
  nine-fold once the error left the dead zone, and the 5 mA plateau went into a
  1.2 V oscillation (tt). The path was removed.
- **ea clamp followed the load.** The clamp stack took its bias from the
  cascode reference, which carried the sense share, so at 5.5 V and 10 mA it
  pulled ea low and the output rose to 2.43 V (regulation bench, tt at 5.5 V).
  The cascode reference now carries the bias current alone (see the next note),
  and the same bench reads 1.808 to 1.815 V at 5.5 V.
- **Gate not held in power-down.** With the OTA off, ea floated low and the
  follower fought the gate pull-up, so the pass device conducted into the
  discharge switch (3.65 uA, powerdown bench, tt). A switch now holds ea at vin
  while en_h is low, and ff_hot reads 1.74 uA.
- **Relaxation after a load release at light load.** After 5 to 0.1 mA or 10 to
  0 mA the output overshoots, Cc pumps the common-gate node up so the fast path
  is cut off, ea rises to its clamp and the pass device turns off. The output
  then falls at about 0.12 V/us while ea, with well under 1 uA of boosted
  output current into 5 pF, takes several microseconds to return, and the cycle
  repeats with 0.3 to 0.75 V peak to peak (tt, stand-in bias). The root cause
  was the cascode gate bias, taken from the tail reference that also carried
  the sense current. It moved from 1.16 V at no load to 2.62 V at 10 mA, so the
  common-gate node sat high at load and had to be discharged by sub-uA sinks
  after a release, and the common-gate device was in triode at 5 and 10 mA. The
  tails now have their own reference diode (a fixed share plus the sense
  current), the cascode bias stays at 1.16 V at every load, and Cc and the ea
  capacitor are 9.8 pF and 0.8 pF, so ea moves about twelve times as far as
  vout through the current buffer and leaves its clamp quickly.
- **A standing bias through the common-gate device failed.** A PMOS source
  into ea matched by an NMOS sink at the common-gate node (1 uA plus the sense
  current) raised its transconductance, but the mismatch between the two
  mirrors swamped the 0.25 uA OTA output and the output fell from 1.81 V to
  1.76 V at 10 mA (tt). It was removed.
- **A lower ea clamp leaked at no load.** Longer clamp diodes let the clamp
  conduct at the 0 mA operating point, the loop gain at 0 mA fell from 68 to
  49 dB and the 0.1 mA plateau oscillated. The clamp diodes stay at L = 1 um.
- **A loop break at fb hid the local loop.** The margins of 87 to 119 degrees
  read while designing came from a break between the divider and the OTA,
  which leaves the loop through Cc and the pass device closed. The loop bench
  opens the pass gate wire instead, so both loops are open, and reads 17.8
  degrees at tt and 2.1 degrees at ss_hot. The second cut below fixed it.
- **Crossover on the no-load output pole.** With twice the fixed tail share the
  no-load crossover was 79 kHz, on top of the output pole, and the phase margin
  31 degrees (fb break, tt). The share was halved and Cc raised, giving 40 kHz.

Loop, second cut
----------------

The second cut keeps one linear loop, opened at the pass gate, and adds a
class-B dip detector in the buffer for the load step. The local loop through
Cc crosses near f_L = r gm_p/(2 pi C_L) with r = Cc/C_ea, the main loop adds
a zero at f_m = beta gm1/(2 pi Cc), and the gate and current-buffer poles sit
at gm_f/(2 pi C_g) and gm_c/(2 pi Cc).

The table gives these from hand equations with each device's gm and the pass
device's gate capacitance taken from an ngspice operating point of the loop
deck at tt (a hand run with the kit's tt models, not part of CI), with
Cc = 1.57 pF, C_ea = 0.69 pF (0.39 pF drawn, 0.3 pF estimated from the
follower and the devices on ea), so r = 2.28, beta = 2/3, C_L = 1 nF, and
C_g the pass device's cgg plus 0.5 pF. The last two columns are the loop
bench's own crossing and margin at tt, from the sign-off run of commit 49df4f7.

.. list-table::
   :header-rows: 1

   * - Load (mA)
     - gm_p (mS)
     - f_L (MHz)
     - f_m (MHz)
     - Gate pole (MHz)
     - CB pole (MHz)
     - Bench crossing (MHz)
     - Bench margin (deg)
   * - 0
     - 0.38
     - 0.14
     - 0.18
     - 16
     - 1.7
     - 0.18
     - 50.7
   * - 0.1
     - 2.3
     - 0.83
     - 0.27
     - 22
     - 2.6
     - 1.35
     - 94.9
   * - 1
     - 17
     - 6.2
     - 0.81
     - 65
     - 9.7
     - 11.6
     - 48.2
   * - 5
     - 60
     - 22
     - 2.4
     - 179
     - 36
     - 22.9
     - 58.6
   * - 10
     - 90
     - 33
     - 3.9
     - 265
     - 64
     - 26.4
     - 58.9

- At no load f_m sits above f_L, which the plan's rule (f_m at most f_L/5)
  forbids. The crossing moves up to about 1.3 f_L there, and the lag of the
  main-loop term is then about 45 degrees. The bench still reads about 50
  degrees because the current-buffer pole is 12 times higher and the follower
  pole over 100 times. Lowering f_m by a smaller fixed tail share cost the 1 mA
  margin, where the current-buffer pole binds (9.7 against 6.2 MHz).
- Hand and bench agree within a factor of 2 at every load. At 0.1 and 1 mA
  the bench crosses 1.6 and 1.9 times higher than f_L. A hand AC run at 1 mA
  read the transfer from vout to ea: 2.2 at 3 MHz, as r predicts, but 4.1 at
  10 MHz, because Cc and the common-gate node's own capacitance peak just
  below the current-buffer pole. The peaking lifts the crossing and costs
  phase, which is why 1 mA holds the worst margin.
- At 10 mA the bench crosses at 26 MHz against 33 MHz by hand. The same hand
  run read r as 1.85 there, so C_ea is nearer 0.85 pF than 0.69 pF.
- The pass device's gate capacitance is 2 to 3.4 pF, not the 8 to 10 pF the
  plan assumed, so the gate pole is never the binding lag.

Design failures met while sizing it:

- **Standing current lost 9% in its sink.** The current buffer's standing
  current is a matched PMOS source into ea and NMOS sink at x, both copies of
  the sense reference. With a plain diode as reference, its copy sat at 1 V
  and the sink at 0.2 V, the sink carried 9% less, and the OTA spent its
  offset on it: 1.725 V at 10 mA, ss_cold. The reference is now a wide-swing
  pair whose cascode copies the common-gate device's current density, so the
  reference device sits at x, and the tail diode's copy is cascoded the same
  way (1.783 V).
- **Tails in triode at 3.0 V.** A 4/4 um tail diode at 30 uA needed 2.28 V of
  VSG, which left the tails' drains 0.76 V and put them in triode (ss_cold,
  10 mA). The diode is 16/4 um.
- **A long tail diode made the loop ring.** Doubling every L of the tail
  reference to 8 um, to cut the PMOS source's channel-length error, slowed the
  reference node enough that the standing current lagged the sense current,
  and the margin at 5 and 10 mA went negative at every corner. The devices
  stay at L = 4 um.
- **Standing current doubled broke the headroom.** Twice the standing
  current at 10 mA pulled x down into the sinks' triode region and the output
  fell to 1.49 V (ss_cold). It stays at half the sense reference.
- **Detector into ea.** Sinking the detector's current from ea instead of
  the gate made the detector's small-signal gain part of the local loop, and
  the loop oscillated at 0 and 0.1 mA (ss_hot).
- **A Miller capacitor from vout to ea** of 0.1 to 0.4 pF beside the current
  buffer changed the ss_hot dip by less than 1 mV.
- **Operating points failed at the fast corners.** Newton, gmin and source
  stepping all failed at ff_cold and ff_hot, and ngspice's 10 us transient
  fallback stopped with vout at 2.14 V and still slewing, so the AC analysis
  ran about a state that does not exist. The static benches set the
  fallback to 300 us.
- **Cc and C_ea against the undershoot.** Smaller Cc and C_ea at about the
  same r shortened the current buffer's turn-on, but the 10 mA margin fell
  with them (24.5 and 12.2 um plates: 199 mV at ss_hot, 29 degrees at
  ff_cold). 28 and 14 um plates with a 1.2 uA fixed share of the standing
  current keep 48 degrees and 191 mV (hand decks, doc/attempts/undershoot.md).

Buffer and dip detector
-----------------------

- **Short-channel detector mirrors drew 12.9 uA.** 0.5 um copies in
  subthreshold carried 3.6 times (NMOS) and 2.5 times (PMOS) their diode's
  current at 3.3 V. Every detector mirror is L = 1 um.
- **One wide output copy mirrored 9 to 15 times.** The kit's threshold
  depends on drawn width, so a 10 um copy of a 1 um diode drifted over the
  corners. The output is ten separate 1 um copies.
- **The output copy drew substrate current.** With its drain near vin it
  added 0.6 uA at 5.5 V. A cascode on vb holds it at the diode's drain
  voltage.
- **A detector node held at ground pulled the gate down after enable.** Cd
  charged through the common-gate device and the mirror and pulled the gate
  0.15 V below vin (ff_hot). The node is parked at vin with its sink open in
  power-down, so it settles from above.
- **The isense-fed pull-up cancelled the gate drive inside the edge.** It
  reached 430 uA 40 ns after the load ramp ended, so the detector only moved
  the follower's VSG. About 200 ns of RC on the ib_fol mirror gate delays it.

OTA repairs
-----------

- **Power-down current up to 54.5 uA (ff_cold).** The cascode gate vcn and the
  clamp reference floated, and the clamp conducted from ea, which is held at
  vin. Switches put every bias and mirror gate at a rail, and the clamp path
  is open while en_h or ss_h is low. ipd is 0.02 uA or less at every corner.
- **The output jumped before the soft start.** ea was released with en,
  before the OTA was biased. ea is now held at vin until ss_h, so the
  follower keeps the pass gate at vin.
- **Boost of 19 at 3.3 V and 74 at 5.5 V.** Channel-length modulation moved
  the K mirrors to 0.942 and the detector sinks to 1.04 at 5.5 V. Both are
  cascoded, on vcp and vbn.
- **The first replica clamp still stood vout at 1.916 V** (tt, 5.5 V). At
  L = 0.5 um the pass device and the clamp shift 4 to 5 times in current
  between a diode's drain voltage and 3 to 4 V. The pass replica stands for
  about 1 uA of pass current, the follower replica runs at about a twentieth
  of the follower's density, and the clamp and its replica are L = 4 um.
- **The clamp reference took microseconds to settle after release.** The
  stack stays biased during the hold, and a series switch opens only the
  clamp's drain.

Output accuracy
---------------

The output's random error is the sum of each device's threshold error times
its gain to vout. scripts/offset_sensitivity.py takes the schematic deck of
one regulation run, puts a 0 V source in series with the gate of every
signal-gated thick-oxide MOSFET of the OTA, buffer, bias and pass cells, and
sweeps it by +-2 mV at 0 and 10 mA. A +-10 nA source at ea and at x gives the
current sensitivity there. The divider's share comes from the kit's
res_high_po equations (body 2.06% / sqrt(W L), one head of about
346 ohm um / W at 6.3% / sqrt(W) per device) and the string's ratio. Each
device's gain times the kit's sigma (12 mV um / sqrt(W L) for the PMOS,
8.2 mV um for the NMOS) is its share, and the groups add as root sums. The
probe decks are scratch copies and are not kept.

Shares in mV sigma at vout, 3.0 V. "Third cut" is commit 8ac0a3e, "Split"
the first split of the standing current (attempt 4 of the vout_low_mismatch
attempts record), and "Split, sense share" the committed circuit (1926cec).

.. list-table::
   :header-rows: 1

   * - Group
     - Third cut, tt, 0 / 10 mA
     - Third cut, ss_cold, 0 / 10 mA
     - Split, ss_cold, 0 / 10 mA
     - Split, sense share, ss_cold, 0 / 10 mA
   * - Input pairs (xa1, xa2, xb1, xb2)
     - 5.7 / 5.7
     - 5.7 / 5.7
     - 5.7 / 5.7
     - 5.7 / 5.7
   * - Pair loads and branch copies (xna, xma, xpa and the b side)
     - 7.8 / 5.5
     - 7.7 / 5.5
     - 7.7 / 5.6
     - 7.7 / 5.5
   * - Output mirrors (xoua, xoub, xoda, xodb)
     - 5.4 / 3.7
     - 5.2 / 3.5
     - 5.6 / 3.7
     - 5.3 / 3.6
   * - Detectors, K mirrors, tails, clamp, pull-down
     - 0.4 / 0.2
     - 0.5 / 0.2
     - 0.5 / 0.1
     - 0.4 / 0.2
   * - Standing source and its reference (xcgsrc, xpt)
     - 12.4 / 6.1
     - 10.1 / 5.6
     - 
     - 
   * - Standing sink and its reference (xcgsns, xnsm)
     - 10.2 / 13.3
     - 8.4 / 12.7
     - 
     - 
   * - Rest source pair (xrpd, xrps, cascodes)
     - 
     - 
     - 2.8 / 0.1
     - 2.3 / 0.1
   * - Rest sink pair (xrsns, xrsnd, xnf)
     - 
     - 
     - 3.1 / 0.2
     - 2.6 / 0.1
   * - Load share, PMOS
     - 
     - 
     - 1.4 / 3.9
     - 4.0 / 3.9
   * - Load share, NMOS
     - 
     - 
     - 0.5 / 5.3
     - 2.7 / 8.7
   * - Common-gate device, cascode bias, bias cell, buffer, pass
     - 0.2 / 1.0
     - 0.2 / 2.3
     - 1.0 / 2.0
     - 0.3 / 2.4
   * - Divider
     - 4.9 / 4.9
     - 4.9 / 4.9
     - 1.1 / 1.1
     - 1.1 / 1.1
   * - Root sum
     - 20.1 / 17.8
     - 17.8 / 17.2
     - 12.0 / 11.2
     - 12.6 / 13.2
   * - 30-sample run, sigma of vout_0ma / vout_10ma
     - 20.3 / 19.3
     - 17.9 / 18.9
     - 11.7 / 12.2
     - 11.2 / 11.2

The root sums agree with the runs within 17% in every column (within 10%
but for the committed circuit, where the sum is the higher), so no group is
missing. The divider share at tt on 8ac0a3e was computed from the same
equations apart from the probe run. Every run is the regulation bench with
--samples 30 on the schematic.

A current into ea moves vout as follows (mV per nA, 3.0 V unless named).

.. list-table::
   :header-rows: 1

   * - Circuit, corner
     - 0 mA
     - 10 mA
   * - Third cut, tt
     - -0.57
     - -0.034
   * - Third cut, ss_cold
     - -0.50
     - -0.028
   * - Split, ss_cold
     - -0.58
     - -0.031
   * - Split, sense share, ss_hot, 5.5 V
     - -0.46
     - -0.038

Standing current of the current buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The standing current now has a rest part and a load share in separate
devices.

- **Rest part.** ib_ota feeds 1.2 uA (xfixi) into its own long diode xnf.
  Two twins of it carry the rest current: xrsns sinks it at x, and xrsnd,
  cascoded on vcn so that its drain sits at x, draws it through the PMOS
  stack xrpd and xrpdc. xrps copies xrpd into ea through the cascode xrpc,
  whose gate is the stack's lower diode, so xrps's drain sits within 10 mV of
  xrpd's. That is one NMOS pair and one PMOS pair, at gm/Id of about 6 and
  5 per volt. The rest current is 0.54 uA at tt, 3.0 V, 0.60 uA at 5.5 V and
  0.39 uA at ss_cold.
- **Load share.** A 0.3 uA share of ib_ota (xfixs) and the sense current
  enter the sense diode as before. xlns, a 48 by 3 um copy of it, sinks half
  at x. Its twin xlsd feeds the PMOS diode xlpd (20 by 5.75 um), which xlps
  copies into ea. At 10 mA the share is about 30 uA, and at no load about
  0.2 uA. The sink copies the sense diode directly, so its part of the sense
  signal reaches x ahead of the source's, as in the third cut.
- **Tails and follower.** The sense diode no longer carries their fixed
  shares, so xnft adds 0.45 uA to the tail diode and xnff 0.9 uA to the
  follower from nfix. Their currents are as before.

At 3.0 V, ss_cold, 10 mA, ea sits at 0.54 V and x at 0.21 V, and the load
sink (W/L of 16) is still saturated there, just (0.14 V of saturation
voltage). The rest sink enters triode there
and carries 6% less, which costs under 1 mV because a current at ea counts
only 0.03 mV per nA at 10 mA.

The load PMOS pair's size sets the loop's margins at 1 and 10 mA, because
its diode node is the only lag between the sense current's two paths into
the current buffer. Loop bench on the schematic at ff_cold, worst of
0, 0.1, 1, 5 and 10 mA, against its size: 16 by 4 um 34.6 degrees (1 mA),
18 by 5 um 44.7 (1 mA), 20 by 5.5 um 52.1 (1 mA), 20 by 6 um 45.3 (10 mA),
26 by 6 um 34.6 (10 mA). 20 by 5.75 um balances tt and ss_hot (1 mA)
against ff_cold (10 mA).

.. list-table:: Loop bench, schematic, worst phase margin over the five loads (degrees, load in mA)
   :header-rows: 1

   * - Corner
     - Third cut (8ac0a3e)
     - Committed circuit
   * - tt
     - 45.7 (1)
     - 49.3 (1)
   * - ss_hot
     - 46.7 (1)
     - 47.4 (1)
   * - ff_cold
     - 47.5 (1)
     - 49.9 (10)
   * - ss_cold
     - not run
     - 50.7 (1)
   * - ff_hot
     - not run
     - 53.7 (1)

The third cut's figures come from the same loop decks with its OTA and
divider put back, run by hand.

A probe run of the committed circuit at ss_hot, 5.5 V (standing-current
devices only) shows where the remaining low-side shortfall comes from. At no
load the load pair, which carries 0.15 uA of the sense diode's fixed share
in weak inversion, adds 6.0 mV sigma (xlsd and xlns 2.4 mV each, xlpd and
xlps 3.5 mV each) against 3.2 mV for the rest pairs. At 10 mA the 48 by 3 um
twins xlsd and xlns add 6.1 mV each. Both are limited by the loop: less
fixed current slows the sense node at no load, and 64 by 4 um twins took
the 1 mA margin at tt from 49.3 to 45.4 degrees.

A larger rest current was not tried. The rest part has to balance at ea,
and the pair errors grow with it at fixed area, so it stays near 0.6 uA.

With the divider set for 1.800 V at tt (mean of 0 and 10 mA at 3.0 and
5.5 V), the regulation bench on the schematic of 1926cec reads as below. The
nominal columns have no mismatch, and the last two are its rows with 30
samples. The 10 mA point at ss_cold, 3.0 V, sits 15.9 mV low, just outside
the 15 mV budget (the third cut lost 15.7 mV between 0 and 10 mA there).
An operating point there puts 30.18 uA into ea through xlps against
29.69 uA out of x through xlns. The sink sits at 0.21 V with 0.14 V of
saturation voltage and carries 1% less than its twin, and xlps has 2.46 V
across it against its diode's 1.80 V. At 0.03 mV per nA that 0.5 uA is most
of the drop.

.. list-table::
   :header-rows: 1

   * - Corner
     - 3.0 V, 0 / 10 mA (V)
     - 5.5 V, 0 / 10 mA (V)
     - Mean less 3 sigma (V)
     - Mean plus 3 sigma (V)
   * - tt
     - 1.8038 / 1.7971
     - 1.8014 / 1.7966
     - 1.7510
     - 1.8406
   * - ss_cold
     - 1.7995 / 1.7841
     - 1.7973 / 1.7899
     - 1.7461
     - 1.8333
   * - ss_hot
     - 1.8033 / 1.7936
     - 1.8006 / 1.7925
     - 1.7446
     - 1.8414
   * - ff_cold
     - 1.8041 / 1.7977
     - 1.8054 / 1.7988
     - 1.7562
     - 1.8389
   * - ff_hot
     - 1.8075 / 1.8026
     - 1.8108 / 1.8006
     - 1.7513
     - 1.8451

Design failures met while sizing it:

- **No model beyond L = 20 um.** The kit's thick-oxide bins end below 24 um,
  and devices of 24 and 36 um stopped ngspice with "could not find a valid
  modelname". The long devices are 20 um.
- **Load sink in triode.** A 30 by 6 um load sink at x needed more than the
  0.28 V that x has at tt, 10 mA, and the source exceeded it by 0.94 uA,
  which put vout at 1.737 V (tt, 3.0 V, 10 mA). The sink is a wide copy
  (W/L of 16 to 19) and its diode sits at x.
- **A three-mirror sink broke the loop.** Deriving the load sink from the
  PMOS diode (PMOS copy into an NMOS diode, copied at x) matched well and met
  both accuracy rows at every corner, but the sink then lagged the source at
  loop frequencies and the loop bench read 7 degrees at 1 mA (tt). The sink
  copies the sense diode directly, as before, so it leads the source.
- **Cascoded load source latched.** With the load PMOS cascoded on prc, the
  source ran out of room before the sink at high sense current, and the
  regulator latched with vout at 5.46 V (tt, 5.5 V). The load PMOS pair is
  plain, and its drain sits within about 0.6 V of its diode's.
- **Sense diode too slow at no load.** With all of the fixed 1.2 uA moved
  off the sense diode, its node carried 0.1 uA at no load and made a pole
  near 0.3 MHz, beside the 0.18 MHz crossing, and the no-load margin fell to
  32.5 degrees (tt). 0.3 uA of fixed current into it restored 48.8 degrees,
  and puts 0.15 uA of rest current through the load pair.
- **The model lost agreement on the undershoot.** On the schematic at tt the
  model bench read the transistors' undershoot as 147.6 mV and the model's as
  185.8 mV (25.9% against 20%), where the third cut read 161.6 and 170.8 mV
  (5.7%). The fitted rest standing current rose from 0.61 to 0.78 uA and the
  follower's fixed current from 8.1 to 8.8 uA, but which term of the model
  misses the split standing current is not yet found.

Layout drawing
--------------

These were met while proving layout/devices.py on small test cells through
signoff's DRC, LVS and extraction.

- **No PMOS was extracted.** The ring rebuilt the whole psdm layer less its
  opening and erased the device's own implant. The ring adds only its band.
- **met1 notches.** A 0.23 um tie wire on a 0.29 um pad left a 0.025 um
  notch, and a tie wire ending beside a via pad a 0.04 um one. Both tools
  flag them as spacing errors, so widenings overlap the stripe fully.
- **hvi gaps.** Neighbouring devices left hvi 0.47 um apart (hvi.2a).
  Gaps under 0.7 um are filled once a cell is drawn.
- **Short gates.** A 0.15 um gate's poly head must be 0.27 um wide and reach
  0.08 um past the contact at both ends (Magic licon.8a).
- **npc short of a short gate's contact.** The npc over a row of gate
  contacts spanned the gates and 0.1 um more, so round a 0.15 um gate's
  0.27 um head it reached only 0.09 um past the licon, under the 0.1 um of the
  kit's periphery rule licon.15 (the three trim switches). Neither the kit's
  KLayout deck nor Magic's rules check licon.15, so signoff's drc passed it.
  The npc follows the heads, and tests/test_layout.py holds the devices and
  the drawn core to the rule.

- **Divider ratio moved in the drawing.** Each res_high_po_0p35 device adds
  about 964 ohm of head resistance, so drawing the 27 and 62 um segments as
  one piece each moved fb by +0.51% (vout -10.6 mV, tt). The top segment is
  cut in two and the bottom one in three, so the extra heads split like the
  ratio (fb +0.025%).
- **Outlines rounded to whole micrometres.** In the installed klayout, a
  DBox copied from a DBox rounds to whole um, so device outlines came out up
  to 0.5 um short and neighbours broke nsdm spacing. core.py builds each
  extent from its parts.
- **MIM top-plate landing.** The top plate's met3 landing sat too close to
  the bottom plate (capm.2b_a, capm.11). It sits 2.2 um above capm.

Extracted core
--------------

- **The extracted core lost the no-load margin.** Extraction put 154 fF on
  ea and 188 fF on x against the 10 and 5 fF estimated, so r fell and the
  main loop's zero sat higher against the local crossover. The loop bench read
  42.6 degrees at 0 mA and 44.6 at 10 mA (tt) on the extracted core against
  50.7 and 58.9 on the schematic. Tails of 0.075 of the tail diode instead of
  1/8 lower f_m at every load and give 46.2 and 49.3 degrees (tt, extracted).
  A smaller ea capacitor raised the no-load margin to 50 degrees but took the
  10 mA margin to 40.
- **Estimated wire loads were far low.** Besides ea and x, extraction gave
  119 fF on tref (10 estimated), 177 fF on the bias block's ngate (15) and
  248 fF on the detector node ds, 177 fF of it fringe to vout beside Cd. The
  leaves carry no estimated loads now; every figure of the regulator comes from
  the extracted core.

- **The OTA bench read a boost of 2.** The bench took the OTA's tail from
  the ib_fol total, which now also carries a copy of the 1.3 uA sense
  reference, so the quiescent value was swamped. It reads pair A's tail as the
  sum of its two branch copies (boost 12.6 to 14.3 over the corners).
- **Block benches lost their blocks.** Once the core became one drawn cell in
  the sign-off, its leaves were no longer cells, and the ota, startup and
  buffer benches stopped on unknown subcircuits. They include their leaves'
  schematics themselves.

Fast-node floor plan
--------------------

The nodes that set the loop's speed (ea, the common-gate source x, the
detector node ds and the pass gate) are drawn as one row, the top row of the
OTA cell. It holds every device with a terminal on those nets: from the OTA
the common-gate device, Cc, the standing source and sink, the ea capacitor,
the output pull-ups and pull-downs, the clamp and the ea hold switch, and from
the buffer the follower, the gate pull-ups, the detector's cascode, its mirror,
Cd, the common-gate device, the sink and its switches. The row is drawn in the
OTA cell because LVS compares the flattened core, and a fast-row device that
the schematic places in blevreg_buffer matches there as well.

- ea, x, ds and gate never enter a channel. Each rises in met2 to its own
  met3 lane, drawn in pieces from pin to pin. A piece clears only the groups
  beneath it, and pieces of different nets that overlap are kept 2 um apart.
  Bias and supply nets of the row take the channel above the lanes as before.
- Cc's top plate is on x, Cd's on ds and the ea capacitor's on ea, so the
  bottom plates, which couple to the substrate, sit on vout and vin. The top
  plates of Cc and Cd leave from a side tab level with the group beside them,
  so the x and ds lanes need not clear the capacitors.
- The source and drain columns of ea, x and ds, and the follower's drains,
  stay in li with met1 only where they rise. Fingers on one gate net are
  strapped in li and rise once. The follower's gate rises on its right, next
  to the ea devices.
- The row runs detector, gate pull-ups, follower, ea capacitor, clamp, ea
  pull-ups, common-gate group and Cc, so the ea and x lanes are a few tens of
  micrometres long.

The table gives the extracted capacitance of each node, from the parasitics
bench (``signoff sim signoff/blevreg_core.toml parasitics``) on commit
fab2ce3, against the same extraction of the column floor plan on commit
8ac0a3e. The parasitics rows hold ea to 60 fF without vin, x to 40 fF without
vout, and either to 5 fF to any one net other than vin, vss, vout and gate.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - Largest couplings before (fF)
     - Now (fF)
     - Largest couplings now (fF)
   * - ea
     - 302
     - vss 88, gate 32, vin 29, ib_fol 28
     - 79
     - vss 25, gate 22, vin 21, x 3.4
   * - x
     - 188
     - vout 78, vss 49, vcn 16, vbn 12
     - 93
     - vout 70, vss 14, ea 3.4, isense 2.1
   * - ds
     - 248
     - vout 177, vss 26, en_h 13
     - 196
     - vout 176, vss 13, en_h 2.6
   * - gate
     - 202
     - vss 97, ea 32, ib_buf 19
     - 139
     - vss 91, ea 22, vin 11

The follower is now most of what is left on ea: alone in a test cell it puts
about 23 fF from ea to gate and 10 fF to vss, as fringe between its 20 gate
fingers and their contacted columns, whatever the finger count or the column
spacing. Its clamp's own well adds about 9 fF. ds keeps the fringe of Cd's
top plate to its bottom plate on vout.

With about 60 fF added on ea instead of 270, the ea capacitor was trimmed so
that the extracted loop comes near the schematic's. The loop bench at ff_cold
on the extracted core read, for xc1 of 11 to 17 um (one-off runs from a clone
of commit 8c652fc with only xc1 changed):

.. list-table::
   :header-rows: 1

   * - xc1 (um)
     - 10 mA margin (deg)
     - 10 mA crossing (MHz)
     - Worst margin (deg, load)
   * - 11
     - 58.7
     - 32.8
     - 46.6 (1 mA)
   * - 12
     - 59.4
     - 30.3
     - 51.4 (1 mA)
   * - 13
     - 60.1
     - 28.1
     - 55.9 (1 mA)
   * - 14
     - 60.6
     - 26.2
     - 60.1 (1 mA)
   * - 17
     - 62.0
     - 21.4
     - 62.0 (10 mA)

The schematic with xc1 of 14 um read 56.9 degrees at 35.7 MHz at 10 mA and
47.5 degrees at 1 mA. At 12 um the extracted core read 46.2 degrees at tt and
43.2 at ss_hot, both at 1 mA, so xc1 is 13 um. From the same clone it read
51.3 degrees (tt), 48.6 (ss_hot) and 50.6 (ss_cold, no load) at their worst
loads. On commit fab2ce3 the loop bench reads 55.9 degrees at 1 mA and 60.1
at 28.1 MHz at 10 mA (ff_cold), and the load step 195.5 mV at ss_hot and
167.1 mV at ff_hot, against 43.4 degrees and 231 and 203.9 mV on the column
floor plan (CI run on caa5fb4). The schematic alone, which now carries no
wire load, reads 41.0 degrees at 1 mA at ff_cold with 13 um, so the drawn
core and not the schematic is the one that holds the margin.

- **The pass gate's port lane shorted vout.** The gate lane was first run to
  the cell's edge at the height of its own pieces, across Cd's bottom plate.
  A port's last piece now clears every group to its right.
- **Lanes above the tallest capacitor gave long risers.** With every lane over
  the whole row, Cd's 45 um set the lane height, and the common-gate device's
  ea and x risers ran 30 um side by side (ea to x 7.9 fF). Lanes are drawn in
  pieces over the groups they cross, and Cc and Cd leave from side tabs.

Loop and fast paths, third cut
------------------------------

The table gives the loop's hand poles on the drawn core at the fast corners,
from the operating point of each loop run (scripts/pole_table.py on the loop
runs of commit 28daff4, extracted core). C_ea is the drawn ea capacitor, the
extracted wire on ea and the follower's gate capacitance; C_g is the pass
device's cgg and the extracted wire on gate. The extraction puts 94 fF of
wire on ea (70 fF without vin), 105 fF on x, 196 fF on ds (176 fF of it to
vout) and 158 fF on gate, with Cc at 1.61 pF.

.. list-table::
   :header-rows: 1

   * - Corner, load
     - gm_p (mS)
     - C_ea (pF)
     - r
     - f_L (MHz)
     - CB pole (MHz)
     - C_g (pF)
     - Gate pole (MHz)
     - Bench crossing (MHz)
     - Phase, gain margin
   * - ff_cold, 1 mA
     - 19.5
     - 0.66
     - 2.43
     - 7.5
     - 11.1
     - 2.36
     - 92
     - 6.0
     - 60.6 deg, 13.8 dB
   * - ff_cold, 10 mA
     - 108
     - 0.71
     - 2.28
     - 39.4
     - 71
     - 2.96
     - 349
     - 20.4
     - 67.4 deg, 16.9 dB
   * - ff_hot, 1 mA
     - 15.0
     - 0.67
     - 2.40
     - 5.7
     - 8.9
     - 2.43
     - 70
     - 4.9
     - 57.5 deg, 13.8 dB
   * - ff_hot, 10 mA
     - 89.7
     - 0.71
     - 2.28
     - 32.5
     - 52.7
     - 2.94
     - 274
     - 16.0
     - 66.7 deg, 16.7 dB

- At 1 mA the bench crosses within 20% of f_L, and the current buffer's pole
  sits only 1.8 times above the crossing. That pole sets the gain margin at
  1 mA, the worst load at every corner (11.4 dB at ss_hot, 1 mA).
- At 10 mA the bench crosses at half of f_L. The hand f_L takes the whole
  Cc current into ea, while the common-gate device at 25 uA is in moderate
  inversion and passes less of it near the crossing.
- Holding vcn firmly raised the current buffer's gain near the crossing and
  took the 10 mA margin from 61 to 32 degrees (tt, schematic). Behind
  50 kohm the hold still acts within the load step's edge (vcn moves 41 mV
  against 122 mV) and the margin stays (Bias references).

The fast paths act only once their input has moved. The table gives each
class-B path in the 0.1 to 5 mA step from its rest current at 0.1 mA, its
peak within 200 ns of the edge's start, the threshold n UT ln(peak/rest) with
n = 1.3, and how far vout has fallen when the path first carries half its
peak (scripts/fast_paths.py on the load_step runs of commit 28daff4, extracted
core; the second cut's drawn core at ss_hot from the run of commit 8ac0a3e).

.. list-table::
   :header-rows: 1

   * - Path
     - Rest (uA)
     - Peak (uA)
     - Threshold (mV)
     - vout drop at half peak (mV)
   * - Current buffer, ss_hot (second cut drawn)
     - 1.2
     - 23
     - 118
     - 185
   * - Current buffer, ss_hot
     - 1.38
     - 25.6
     - 117
     - 102
   * - Current buffer, tt
     - 1.37
     - 23.4
     - 96
     - 87
   * - Detector input, ss_hot
     - 0.116
     - 3.26
     - 134
     - 137
   * - Detector input, tt
     - 0.117
     - 2.9
     - 108
     - 111
   * - Detector onto the gate, ss_hot
     - 1.3
     - 26.2
     - 120
     - 179
   * - Detector onto the gate, tt
     - 1.35
     - 24.4
     - 97
     - 146
   * - Follower, ss_hot
     - 18.1
     - 53.2
     - 43
     - 91
   * - Follower, tt
     - 18
     - 68.2
     - 45
     - 122

- The current buffer now reaches half its peak 83 mV earlier at ss_hot than
  on the second cut's drawn core. Its threshold did not move, so the gain
  came from the wire taken off x and ea and from the held vcn.
- The detector carries half its peak only after vout has fallen 140 to
  180 mV at ss_hot, which is most of the dip. Its rest current of 0.12 uA
  is what the detector_rest row allows with ten output copies.
- The follower is class A with a lagged boost, so its threshold is small.
  What it adds within the edge is set by its floor and by the gate's own
  charge, not by a threshold.

Levers that move neither r at 10 mA nor the balance at ea were ranked on the
model at ss_hot before any transistor run (the model's decks of the second
cut's run at ss_hot on commit 8ac0a3e, one parameter changed a run; the model
read 231.9 mV against 231.0 mV on the transistors there):

.. list-table::
   :header-rows: 1

   * - Lever
     - Model undershoot (mV)
   * - none
     - 231.9
   * - ea capacitance 0.93 to 0.65 pF (the wire the floor plan removes)
     - 220.9
   * - the same and x from 0.2 to 0.1 pF
     - 218.6
   * - Cd doubled
     - 226.1
   * - detector rest current 1.5 times, mirror gain halved (same rest total)
     - 248.3
   * - the same with Cd doubled
     - 241.1
   * - follower floor doubled
     - 233.2
   * - follower boost copy's fixed part doubled
     - 234.9

Only the wire came out as a lever, and the floor plan took it. The detector
and follower levers within their rows do not help, so no further transistor
attempt was made on them. The 120 mV stretch needs a path with gain ahead of
its threshold, which is an architecture change.

Design failures met in the third cut:

- **Gate pads of L = 3 um fingers broke met1 spacing.** The met1 pad over a
  gate's contacts reached past the gate by the mcon enclosure, and pads of
  neighbouring 3 um fingers sat 0.12 um apart. Pads now keep only the mcons
  whose met1 stays within the gate.
- **Twice-wide load-share pairs lost their balance.** With the load-share
  twins at 96 by 3 um and the PMOS pair at 40 um, the cascode on the load
  share's reference no longer matched its density. The output at 10 mA,
  ss_cold, fell to 1.759 V at 3.0 V and rose to 1.842 V at 5.5 V, with
  47 mV sigma at 5.5 V (attempt 10 of the mismatch record). Not kept.
- **bok_h dropped in a 1 V/us supply fall at ss_cold.** In the line-step
  bench vin falls from 5.5 to 3.0 V in 2.5 us, the PMOS gate nodes of the
  bias and OTA lag it, the bias current dips and bok_h falls to 0 V for a
  moment, while vout dips to 1.672 V. In the whole regulator the sequencer
  would close the soft-start clamp. A probed copy of the extracted deck with
  capacitors from ib_ota, tref, ib_buf and the beta multiplier's PMOS gates
  to vin kept bok_h high and raised the dip to 1.711 V, still short of
  1.746 V, because vcn still moves 150 mV. The fix, with the bias block's
  start-up rechecked, is open (line_step_low in the pending list). The drop of
  bok_h came from the same start-up race (Bias start-up and bias good, fourth
  cut).
- **The output sagged out of its band after the soft start at ss_cold.** With
  the tails' fixed share at 0.46 uA (the split standing current's sizing), ea
  fell at 0.12 V/us after ss_rel, vout overshot to 1.832 V at no load, the
  pass device turned off, and the divider drained vout to 1.760 V before the
  OTA brought ea back. wake_settle read 20.35 us at ss_cold with no load
  against 20 us (sign-off run on commit 4bcefa3). Twice the fixed share gave
  14.26 us but took the no-load margin to 41.3 degrees at ff_hot and 43.7 at
  ss_cold. The fixed copy xnft is 2.5 um wide (about 0.6 uA): 17.35 us at
  ss_cold and 16.93 at ss_hot, with 46.8 degrees at ff_hot and 49.4 at
  ss_cold (wakeup and loop benches at four corners on the extracted core of
  commit aa41f06). The 15 us aim is missed (wake_settle_aim).
- **bok_h stayed low in 5% of mismatch samples at ss_cold, 5.5 V.** In the
  300-sample sweep (doc/sweeps.rst) 15 of 299 samples at 5.5 V regulated with
  bok at 0 V. The regulation bench's state check caught it, but the
  regulation_state row judges the nominal run only. In the whole regulator
  such a part would never be released from the soft-start clamp. The cause is
  not yet found; the start-up pull-up staying on at 5.5 V, which pulls the
  bias-good gate low, is the first suspect. The same was seen in one of 30
  samples at ss_cold and ff_cold, 5.5 V, on the schematic before this cut.
  The cause, a start-up race lost at 5.5 V, and its fix are in Bias start-up
  and bias good, fourth cut.
- **The model's ea capacitance hid the current buffer's gain.** The model
  bench set ea's capacitance from the loop's crossing at 5 mA. With vcn held
  the transistors cross lower there for the same r, the fit gave 0.97 pF, and
  the model read 230 mV against 185 mV on the transistors at ss_hot (25%).
  The fit now uses the crossing at 0.1 mA, the step's starting load, and the
  model agrees within 8 to 15% at every corner (model notes).

Limiter devices in the fast row
-------------------------------

The limiter's pull-up on ea (xlimpu, 10/0.5, drawn as two 5 um fingers on one
ea drain) is placed in the fast row, in the group that holds the OTA's pull-ups
on pa1 and pb1, between the pb1 pull-up and the standing sources' mirrors. Its
drain lands on ea's existing lane, so ea gains no lane, and only lim_g rises to
the channel. The soft-restart copy (xrscp) sits beside it and shares its gate
riser. The soft-restart diode and sink (xrsd, xrsk) are in the OTA's switch
group next to the ref_ss clamp, and nrs reaches them through the spine. The
limiter reference (xnlim, xnlimc) is drawn beside the ib_cmp pair in the bias
block, and the core gains the ports ib_lim and lim_g. The sizes are those of
the limiter's first cut (commit 5c378a7), each held in one constant of the
layout generator.

Gates that face an ea drain now rise past the device's source column, which
then stands between the gate's riser and ea's. This is done for the limiter's
pull-up, the ea hold switch, both OTA pull-ups, the rest source's cascode and
the common-gate device. The rest cascode's sources join their ring below the
device instead of rising beside ea, and the clamp's ring sits 0.4 um from its
device instead of 0.6 um, which shrinks the well on ea.

The parasitics bench (tt) reads:

.. list-table::
   :header-rows: 1

   * - Row
     - Aim
     - Before, commit 693299d
     - After, commit e7403a8
   * - ea_other (fF)
     - 60
     - 63.73
     - 61.02
   * - x_other (fF)
     - 40
     - 35.20
     - 35.06
   * - fast_coupling (fF)
     - 5
     - 3.37 (ea to x)
     - 3.50 (ea to x)
   * - rail_holds (misses)
     - 0
     - 2
     - 2

ea_other still misses its aim and stays pending. lim_g couples 0.36 fF to ea.
It is held, with 12.6 fF to vin (5.1 fF of wiring, 7.6 fF of the two gates)
against 4.8 fF to vss, and the two misses are the old ones (ib_fol and the
bias block's good). lim_g's channel track runs about 200 um beside those of
nrs and pb1, which gives 26 fF from lim_g to nrs and 20 fF to pb1 out of 61 fF
of wiring in all. The limiter drives lim_g with a small current, so its design
must count that load.

With the first draw (a 5/0.5 pull-up, xc1 of 13 um, commit 0ddc0d3) the
no-load margin at ff_hot fell from 46.96 to 46.48 degrees. xc1 was set again,
in the schematic and the layout, so that the loop bench on the extracted core
reads the same worst margin. One step of 0.1 um moves that margin by about
0.16 degrees. The loop bench reads (phase margin, gain margin):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, xc1 13 um, commit 693299d
     - After, xc1 12.75 um, commit e7403a8
   * - ff_hot
     - 46.96 deg, 13.81 dB
     - 46.99 deg, 13.83 dB
   * - tt
     - 55.10 deg, 12.47 dB
     - 55.06 deg, 12.44 dB
   * - ss_hot
     - 56.05 deg, 11.41 dB
     - 56.10 deg, 11.36 dB

The phase margin is lowest at no load and the gain margin at 1 mA in every
row. The load step at ss_hot reads 182.6 mV on commit e7403a8 against
183.9 mV on commit 693299d. The loop was not rerun at ff_cold and ss_cold, and
the model bench was not rerun for the new xc1.

- **lim_g's riser ran beside ea's.** The first draw rose the pull-up's gate
  between its source and drain, 0.4 um from ea's riser, which put 1.15 fF from
  lim_g to ea and raised ea_other to 65.2 fF. The gate now leaves past the
  source column (0.21 fF with the 5 um pull-up).
- **ea's lane stepped up to a third level.** With its gate taken aside, the
  pull-up's ea drain came 1.3 um from the pb1 pull-up's, the lane pieces over
  both overlapped, and the piece over the standing sources' mirrors dropped a
  level, which added 0.57 fF from ea to pld. Neighbouring ea drains are now
  kept at least 2 um apart.
- **The clamp's ring tie came too close to the next ea pin.** With the ring
  0.3 um from the clamp, the tie and the next ea pin were closer than two
  via2 cuts allow, and the generator stopped. The ring sits 0.4 um in.
- **The clamp's gate taken aside widened its well on ea** and added 0.5 fF to
  vss, so the clamp keeps its gate in place.

Miller capacitor and the ea shunt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The limiter's Miller capacitor (xclm, 7 by 7 um) is a plain group of its own in
the fast row, between the group of the pull-ups and the rest source's cascode.
Its top plate (capm and met4) is on ea and its bottom plate (met3) on lim_g, so
the bottom plate's capacitance to the substrate sits on lim_g. It is placed to
the right of the pull-up's gate, where lim_g's channel track already runs to
the block's edge, so lim_g gains only one riser, which crosses ea's lane. ea's
lane keeps its two levels over the capacitor and gains no new one. The met3
margin around capm is 0.14 um (the rule's minimum) instead of the 0.5 um used
elsewhere, which keeps the top plate's fringe onto the bottom plate small. The
soft-restart copy and sink follow the limiter's sizes (xrscp 0.5/0.5, xrsk 1/8),
and the limiter's schematic is taken unchanged at commit bf2303e, whose
devices are those of commit 7a6cf22.

At rest lim_g is held near vin, so xclm loads ea like a further 0.1 pF of
shunt. xc1 was set again in the schematic and the layout, with xclm drawn and
the limiter in place, from loop runs on the extracted core. A smaller xc1
raises the no-load phase margin at ff_hot and lowers the gain margin at 1 mA at
ss_hot, and no size keeps both at their former values:

.. list-table::
   :header-rows: 1

   * - xc1
     - ff_hot
     - tt
     - ss_hot
   * - 12.75 um, no xclm, staging limiter, commit e7403a8
     - 46.99 deg, 13.83 dB
     - 55.06 deg, 12.44 dB
     - 56.10 deg, 11.36 dB
   * - 11 um
     - 46.19 deg, 14.03 dB
     - not run
     - not run
   * - 10.6 um, commit e562c6c
     - 46.69 deg, 13.78 dB
     - 54.62 deg, 12.19 dB
     - 55.85 deg, 11.08 dB
   * - 10.3 um
     - 47.09 deg, 13.57 dB
     - 55.31 deg, 11.96 dB
     - 56.48 deg, 10.84 dB

The 11 um and 10.3 um rows were run on the limiter of commit be976b9 (xrsk
1/4), which gave the same figures at 10.6 um to within 0.01 degree and
0.01 dB. We keep 10.6 um, which leaves about as many 0.1 um steps between
the phase margin and its 45 degree limit as between the gain margin and its
10 dB limit, and keeps the MIM area on ea (10.6 um square and 7 um square)
at that of the former 12.75 um shunt. On commit e562c6c the loop reads
49.03 deg and 11.70 dB at ss_cold and 61.07 deg and 13.75 dB at ff_cold, and
the load step at ss_hot reads 177.7 mV against 182.6 mV on commit e7403a8. The phase
margin is still lowest at no load and the gain margin at 1 mA. The model bench
was not rerun.

The parasitics bench (tt) reads:

.. list-table::
   :header-rows: 1

   * - Row
     - Aim
     - Before, commit e7403a8
     - After, commit e562c6c
   * - ea_other (fF)
     - 60
     - 61.02
     - 68.31
   * - x_other (fF)
     - 40
     - 35.06
     - 35.06
   * - fast_coupling (fF)
     - 5
     - 3.50 (ea to x)
     - 5.14 (ea to lim_g)
   * - rail_holds (misses)
     - 0
     - 2
     - 2

lim_g is held, with 12.3 fF to vin against 9.5 fF to vss, the bottom plate's
share included. The misses are the old ones, ib_fol (17.3 against 88.2 fF) and
the bias block's good (3.8 against 5.5 fF).

- **ea to lim_g reads 5.14 fF, over the 5 fF of fast_coupling.** Magic extracts
  the MIM as a device and also counts its met4 plate over the met3 plate as
  overlap capacitance (84 aF/um2 in the kit's extraction rules), which the
  parasitics bench takes as wiring. Extractions with xclm at 5, 7 and 9 um read
  3.1, 5.1 and 8.0 fF, which is about 4.2 fF of plate overlap at 7 um and
  0.9 fF of fringe and wiring. A 0.14 um met3 margin took the figure from 5.74
  to 5.11 fF (xc1 11 um). A top plate drawn as met4 strips over via3 columns
  read 6.24 fF, because each strip edge adds fringe onto the bottom plate, and
  was dropped. The row stays pending until the plate overlap of a MIM between
  two of its nets is left out of the count or the wiring share is cut by
  another 0.14 fF.
- **ea_other rose by 7.3 fF**, of which 4.8 fF is the same plate overlap from
  ea to lim_g. ea gained 1.9 fF to vss with xclm drawn, where ea's lane is
  about 11 um longer and the top plate's tab and via stack are added, and
  0.6 fF to pld, which comes with the smaller xc1 (pld read 1.6 fF with xclm
  drawn and xc1 at 12.75 um). ea_other stays pending.

Bias
----

- **Output current rose 21% from 3.0 to 5.5 V** with simple mirrors, because
  the mirror outputs sat at very different drain voltages from their diodes.
  Resistor-biased low-voltage cascodes on both mirrors and the outputs bring
  this to 2 to 6%.
- **No hysteresis on bok_h.** The PMOS hysteresis switch never turned on,
  since its source sat about 1 V above vss near the trip point, and bok_h
  chattered. An NMOS switch with its gate on bok_h replaced it.
- **bok_h followed vin to 1.17 V during a slow ramp** (ss_hot, ff_hot), because
  below about 1.2 V neither the start node nor the low-supply detector could
  rise and the NOR's PMOS pulled the output high. The output is now pulled up
  by a copy of the loop current, so it cannot rise before the loop runs.
- **Hand decks read 6% more current than the sign-off runs.** They lacked the
  simulator's compatibility mode line, which signoff sets in its start-up file.
  Every figure was rerun through signoff and the resistor retrimmed from 72 to
  67 um.

Bias references
---------------

Every gate bias of a common-gate or cascode device is a diode voltage taken on
the rail that the device's source sits on, and is held to that rail by a
cap_mim_m3_1. vcn, vbn and the detector's vb are NMOS diode stacks on vss with
their capacitors to vss. vcp is a PMOS diode and resistor below vin, so its
capacitor goes to vin and it moves with vin.

.. list-table::
   :header-rows: 1

   * - Node
     - Gates
     - Capacitor
     - Bias current
     - Precharge
   * - vcn
     - xcas, xcr, xnsmc
     - xcvcn, 40 x 40 um (about 3.3 pF), behind xrvcn (about 50 kohm)
     - 0.25 uA (xcb)
     - 20 copies of xcb and xcn
   * - vbn
     - xsca1 to xscb2
     - xcvbn, 16 x 16 um (about 0.55 pF)
     - 0.25 uA (xbp)
     - 10 copies of xbp, xbn2 and xbn1
   * - vcp
     - xkca1 to xqcb2
     - xcvcp, 18 x 18 um (about 0.7 pF), to vin
     - 0.5 uA (xcps)
     - 3 copies of xcpd, xrcp and xcps
   * - vb
     - xcg, xnc
     - xcvb, 14 x 14 um (about 0.43 pF)
     - 0.48 uA (three copies of the xdr branch)
     - none, the current is sized for it

The precharge copies are switched in while en_h is high and ss_h is low, in
parallel with the branch they copy and at its current density, so each
capacitor charges fast and sits at its final voltage when ss_h rises. At ss_h
their switches open and they draw nothing. They take m of the branch's own
geometry, because the kit's threshold depends on drawn width. The buffer has
no ss_h, so vb gets three copies of its old 0.16 uA branch for good, each of
the detector column's own geometry, and the detector still rests at 0.16 uA.
This adds 0.23 uA of quiescent current (quiescent bench, tt: 46.40 against
46.17 uA) and the same to the detector's rest figure, which the buffer bench
counts with the replica (1.948 against 1.718 uA at tt, against the 2 uA row).

vcn is held through a resistor because a capacitor tied straight to it costs
phase margin at 10 mA. Held firmly, xcas keeps its full transconductance at
the loop's crossing, which raises the current buffer's gain there much as a
larger r would. The table gives the trade, with the largest fall of vcn in the
0.1 to 5 mA step at ss_hot and the loop bench's margin at 10 mA, tt.

.. list-table::
   :header-rows: 1

   * - Resistor to the capacitor
     - vcn in the step (mV)
     - Margin at 10 mA (deg)
   * - no capacitor (8ac0a3e)
     - -122.3
     - 60.9
   * - none, capacitor on vcn
     - -8.3
     - 32.4
   * - about 10 kohm (l = 8 um)
     - -13.4
     - 37.5
   * - about 22 kohm (l = 20 um)
     - -23.1
     - 44.9
   * - about 52 kohm (l = 50 um)
     - -40.9
     - 59.5

We kept 50 um, which holds every load's margin at or above the old worst case.
With the capacitor on xcas's gate alone the 10 mA margin was 30.9 degrees, and
on xcr and xnsmc alone 37.9, so the loss belongs to the current buffer itself
and not to the sense reference.

In power-down the existing switches still hold vcn, vbn and vb at vss and vcp
at vin, and the precharge copies carry no current because ib_ota sits at vin.

Figures below are from the schematic at commit 499a716 unless named (vcp's
precharge figures at c87c1ce), with the
nodes saved from hand copies of the sign-off decks. The "before" figures are
from commit 8ac0a3e.

- **Load step** (load_step bench, ss_hot, 0.1 to 5 mA). The largest movement
  of each node from its value before the step:

  .. list-table::
     :header-rows: 1

     * - Node
       - Before (mV)
       - Now (mV)
     * - vcn
       - -122.3
       - -40.9 (-11.7 30 ns after the edge)
     * - vbn
       - -29.9
       - -3.4
     * - vin - vcp
       - -79.4
       - -7.2
     * - vb
       - -17.2
       - -8.1

  The undershoot fell from 188.98 to 174.46 mV at ss_hot, from 161.63 to
  142.38 mV at tt, from 170.10 to 147.03 mV at ff_hot, from 124.47 to
  105.34 mV at ff_cold and from 136.66 to 123.15 mV at ss_cold.
- **Loop** (loop bench, worst of its five loads). tt 57.4 degrees (45.7
  before), ff_cold 51.4 (47.5 before), ss_hot 55.9, ff_hot 52.4.
- **Charge time** (wakeup bench, no load). vcn, vbn and vb are within 10 mV
  of their final values 0.02 to 0.13 us, 0.24 to 0.38 us and 1.26 to 1.44 us
  after bok at tt and ss_hot, inside the 2 us wait. vcp is within 10 mV 0.53 us
  after bok at tt, and stands 10.7 mV high at ss_rel at ss_hot, from where its
  own branch settles it.
- **Soft start unchanged** (wakeup bench, tt and ss_hot, no load and 10 mA).
  Settling takes 11.19 and 10.68 us at tt and 13.78 and 13.04 us at ss_hot, pg
  rises at 11.63, 11.13, 13.63 and 13.13 us, and the peak is 1.801, 1.795,
  1.800 and 1.789 V, all within 0.02 us and 0.1 mV of before. The highest
  output before the soft start is at most 0.36 mV (0.20 mV before). The dip of
  the step 1 us after power-good fell from 155.8 to 133.3 mV at tt and from
  178.2 to 162.5 mV at ss_hot.
- **Power-down** (powerdown bench, every corner). 0.0003 to 0.022 uA.
- **Line step** (line_step bench, 5 mA, 1 V/us). vout stays within 1.7861 to
  1.8075 V at tt, 1.7785 to 1.8051 V at ss_hot and 1.7869 to 1.8125 V at
  ff_hot (1.7692 to 1.8146 and 1.7771 to 1.8197 V before), and within 1.7779
  to 1.7991 and 1.7896 to 1.8077 V at ss_cold and ff_cold (commit c87c1ce).

The bias nodes are not held to 10 mV in the line step. At ss_hot vcn moves by
up to 43 mV, vbn 45 mV, vin - vcp 114 mV and vb 64 mV, and at ff_hot 95, 89,
197 and 84 mV on the falling edge (143, 91, 193 and 87 mV before). Two causes
lie upstream of the capacitors:

- The bias block's own current rises 11.5% on the rising edge and falls 14% on
  the falling one (its degeneration node, ss_hot), and the ib_ota diode's VSG
  moves 32 and 38 mV with it, so every branch that feeds a hold capacitor
  changes its current for as long as the edge lasts. In a hand copy of the
  deck, the gates of the start-up pull-up stack (xpweak1 to xpweak5) tied to a
  fixed 0.894 V cut this to 4% and vcn's excursion from 43 to 25 mV, so most of
  it is that stack's gate-to-channel capacitance, whose channel follows vin.
  Capacitors of about 0.85 pF from pgate and pcasc to vin, or 1.8 pF from
  ngate to vss, changed little.
- The feeds have a DC line dependence. Between 5.5 and 3.0 V at ff_hot vcn
  settles 84 mV lower, vbn 53 mV, vcp 120 mV closer to vin and vb 55 mV lower,
  exactly as before the hold capacitors. Cascoding xcb and xbp from vcp left
  the references with no start (vcp is itself fed from the vbn chain).

Design failures met on the way:

- **Wide precharge copies set the wrong voltage.** Single devices 10 and 20
  times wider than the diodes they copied left vcn 0.11 V and vbn 0.13 V low at
  ss_rel (wakeup, tt), and one wide copy of the vb branch moved vb by 0.1 V and
  raised the load-step dip from 167 to 177 mV (ss_hot). Every copy now has the
  geometry of the device it copies.
- **A tenth of the vcp resistor** left vcp 29 mV low at ss_rel (tt) and 36 mV
  at ss_hot, because the heads do not scale with the length. Three full
  copies of the branch replaced it. Their switch first sat below the
  resistors, where its gate drive at 3.0 V is only about 1.6 V, and vcp still
  stood 24 mV low (ss_hot). It now sits on vin.
- **Five copies of the vb branch** took the detector's rest figure to 2.18 uA
  at tt against its 2 uA row. Three copies and a smaller capacitor read 1.95 uA.
- **vcn tied straight to its capacitor** took the 10 mA margin to 32 degrees
  (see the table above). The capacitor now sits behind 50 kohm, and the
  precharge diode's gate sits behind it too, because its channel alone put
  about 0.2 pF on vcn by its gate area and cost 11 degrees at 10 mA.

Supply edges
------------

The line_step bench runs the whole regulator with its sequencer (the RTL
through Icarus, as in the system bench). pd falls at 2 us, and 25 us later,
with pg high, vin steps at 1 V/us from the corner's supply to the other end
of 3.0 to 5.5 V, stays there 12 us, and steps back, with 5 mA of load. The run
ends 25 us after the return edge, so a restart by the sequencer is measured
to its end. measure/line_step.py counts the falls of pg and bok from the first
edge, and times the return of vout to within 10 mV of its mean over the last
microsecond of each plateau, from the end of each edge.

The brownout bench wakes the regulator the same way with 360 ohm on vout
(5 mA at 1.8 V), takes vin from the corner's supply to 2.8 V at 1 V/us and
then to 2.4 V at 1 V/us or at 1 V per 100 us (fall_us_per_v), holds it there
5 us and brings it back the same way. The slow part began at 3.0 V until the
CI time was cut; from 2.8 V it still crosses every bias-good trip level of the
bias_edges bench (2.51 to 2.61 V falling, 2.64 to 2.72 V rising) at the slow
slew, and saves 40 us of each slow run. measure/brownout.py counts the falls of
bok and pg, times pg's last rise from bok's last rise, and takes the highest
vout from bok's first fall to the end of the run.

.. list-table:: Line step, extracted core
   :header-rows: 1

   * - Bench, corner
     - Bias
     - vout low, high (V)
     - Return (us)
     - pg, bok falls
   * - line_step, tt
     - third cut
     - 1.7577, 1.8205
     - 0.568
     - 0, 0
   * - line_step, ss_cold
     - third cut
     - -0.8578, 1.8098
     - 14.875
     - 1, 2
   * - line_step, ss_cold
     - bias branch at 6fa53e6
     - 1.7166, 1.8097
     - 3.457
     - 0, 0
   * - line_step, ss_cold
     - fourth cut, 6 um MIMs
     - 1.7121, 1.8097
     - 3.510
     - 0, 0
   * - line_step, ss_cold
     - edge compensation (withdrawn)
     - 1.7644, 1.8099
     - 1.955
     - 0, 0

The first two rows are commit b628372, the third is that commit merged with
the bias block's supply-edge rework (6fa53e6), the fourth is commit 110d628
and the last commit 79efa30 (see the design failures below). At ss_cold with
the third cut's bias the low figure is the restart, where the ideal 5 mA sink
pulls vout below ground. A line_step run takes 1.1 to 1.5 minutes.

.. list-table:: Brown-out, extracted core, third-cut bias
   :header-rows: 1

   * - Corner, fall
     - bok, pg falls
     - pg after bok (us)
     - Highest vout (V)
   * - tt, 1 V/us
     - 1, 1
     - 10.13
     - 1.7987
   * - tt, 1 V per 100 us
     - 1, 1
     - 10.03
     - 1.8179
   * - ss_cold, 1 V/us
     - 1, 1
     - 11.29
     - 1.7897
   * - ss_cold, 1 V per 100 us
     - 1, 1
     - 11.43
     - 1.7899

The brown-out rows are commit 0fded76, except ss_cold at 1 V per 100 us,
which is e2da250 (the same circuit, before the bench's end check moved). Both
carried MIMs on pld and ib_fol, which were removed later. vout falls to 0 V in
each case and comes back through the soft start. With the bias branch
(b628372 merged with 6fa53e6) the brown-out at ss_cold and 1 V/us still drops
bok and pg once, pg is back 11.38 us after bok, and vout peaks at 1.7897 V.
A run takes about 1.2 minutes at 1 V/us and 3.5 to 4 minutes at 1 V per
100 us.

Rail holds
~~~~~~~~~~

Every PMOS gate net must be held to vin and every NMOS gate net to vss by more
capacitance than it has to the other rail, so that a 1 V/us supply edge moves
no bias. measure/parasitics.py (the parasitics bench, row rail_holds) adds
three parts on each gate net of the extracted core:

- the wiring capacitors of the extraction,
- the drawn MIM capacitors at 2 fF per um2,
- the MOSFETs' own capacitance from an ngspice operating point of the kit's
  tt models, that is each gate's intrinsic capacitance to its source, drain
  and bulk with the overlap the model reports, and each drain and source
  junction to its bulk.

The operating point is the regulation bench's set-up on the extracted core at
3.3 V with 5 mA of load, and the bench fails when the shifters are not
enabled, bok is low or vout is outside 1.62 to 1.98 V. The bench simulates the
same extracted netlist that it reads, so the devices are read by their
extracted names (X0 onwards) and no mapping to the schematic is needed. BSIM4
gives the intrinsic gate capacitances against the conducting source, which is
the instance's drain where the extraction has swapped the two, and the bench
follows that. A net's kind comes from the larger gate area on it. Shorted
dummies and the logic and signal nets (en_h, en_hb, ss_h, ss_hb, bok_h, fb,
ref_ss, vref) are left out.

The table is one run of the parasitics bench (tt) at commit fb4a776, in fF.

.. list-table:: Rail holds, extracted core (fF)
   :header-rows: 1

   * - Block
     - Net
     - Kind
     - Wiring and MIM to vin
     - Wiring and MIM to vss
     - Devices to vin
     - Devices to vss
     - Total to vin
     - Total to vss
     - Held
   * - bias
     - good
     - p
     - 2.6
     - 4.1
     - 1.2
     - 1.5
     - 3.8
     - 5.6
     - no
   * - bias
     - good_b
     - p
     - 2.9
     - 3.0
     - 1.1
     - 0.5
     - 4.0
     - 3.5
     - yes
   * - bias
     - ncasc
     - n
     - 1.4
     - 23.2
     - 1.3
     - 50.7
     - 2.6
     - 73.9
     - yes
   * - bias
     - ngate
     - n
     - 0.7
     - 68.6
     - 0.0
     - 214.4
     - 0.7
     - 283.0
     - yes
   * - bias
     - pcasc
     - p
     - 73.6
     - 23.0
     - 6.9
     - 2.0
     - 80.5
     - 25.0
     - yes
   * - bias
     - pgate
     - p
     - 29.6
     - 28.6
     - 95.2
     - 0.0
     - 124.8
     - 28.6
     - yes
   * - bias
     - sense
     - n
     - 17.1
     - 246.6
     - 0.0
     - 25.4
     - 17.1
     - 272.0
     - yes
   * - bias
     - sense_drop
     - p
     - 5.9
     - 10.9
     - 5.1
     - 0.0
     - 11.0
     - 10.9
     - yes
   * - bias
     - start
     - n
     - 0.9
     - 8.6
     - 0.2
     - 7.3
     - 1.1
     - 15.8
     - yes
   * - bias
     - vin_low
     - n
     - 1.7
     - 3.4
     - 0.6
     - 3.1
     - 2.3
     - 6.6
     - yes
   * - port
     - ea
     - p
     - 360.9
     - 26.2
     - 9.7
     - 89.0
     - 370.6
     - 115.2
     - yes
   * - port
     - ib_buf
     - p
     - 114.1
     - 38.4
     - 32.6
     - 1.1
     - 146.7
     - 39.4
     - yes
   * - port
     - ib_fol
     - p
     - 4.6
     - 76.4
     - 12.7
     - 8.8
     - 17.3
     - 85.2
     - no
   * - port
     - ib_ota
     - p
     - 103.2
     - 32.0
     - 252.5
     - 1.1
     - 355.7
     - 33.1
     - yes
   * - port
     - isense
     - n
     - 1.8
     - 64.2
     - 0.4
     - 1328.6
     - 2.2
     - 1392.8
     - yes
   * - OTA
     - a1
     - n
     - 0.1
     - 66.2
     - 0.0
     - 36.4
     - 0.1
     - 102.6
     - yes
   * - OTA
     - a2
     - n
     - 0.3
     - 33.6
     - 0.0
     - 45.1
     - 0.3
     - 78.7
     - yes
   * - OTA
     - b1
     - n
     - 0.1
     - 19.2
     - 0.0
     - 27.5
     - 0.1
     - 46.7
     - yes
   * - OTA
     - b2
     - n
     - 0.3
     - 27.6
     - 0.0
     - 36.2
     - 0.3
     - 63.8
     - yes
   * - OTA
     - nbm
     - n
     - 0.0
     - 22.4
     - 0.0
     - 88.4
     - 0.0
     - 110.8
     - yes
   * - OTA
     - nbmf
     - n
     - 0.0
     - 34.9
     - 0.0
     - 181.4
     - 0.0
     - 216.3
     - yes
   * - OTA
     - ncp
     - p
     - 81.6
     - 56.4
     - 2.2
     - 0.0
     - 83.8
     - 56.4
     - yes
   * - OTA
     - ncpf
     - p
     - 81.5
     - 24.5
     - 2.4
     - 0.0
     - 83.9
     - 24.5
     - yes
   * - OTA
     - nfix
     - n
     - 3.4
     - 78.2
     - 1.5
     - 691.3
     - 4.9
     - 769.5
     - yes
   * - OTA
     - nrf
     - p
     - 79.9
     - 25.2
     - 0.0
     - 0.0
     - 79.9
     - 25.2
     - yes
   * - OTA
     - nrp
     - p
     - 32.3
     - 13.8
     - 163.3
     - 0.0
     - 195.6
     - 13.8
     - yes
   * - OTA
     - pa1
     - p
     - 8.3
     - 15.9
     - 52.2
     - 0.6
     - 60.5
     - 16.5
     - yes
   * - OTA
     - pa2
     - p
     - 4.4
     - 10.2
     - 33.1
     - 0.6
     - 37.4
     - 10.7
     - yes
   * - OTA
     - pb1
     - p
     - 7.6
     - 20.5
     - 52.2
     - 0.6
     - 59.8
     - 21.1
     - yes
   * - OTA
     - pb2
     - p
     - 6.4
     - 19.7
     - 33.1
     - 0.6
     - 39.5
     - 20.2
     - yes
   * - OTA
     - pdn
     - n
     - 1.4
     - 16.6
     - 1.4
     - 90.7
     - 2.9
     - 107.4
     - yes
   * - OTA
     - pld
     - p
     - 14.1
     - 19.7
     - 465.0
     - 8.5
     - 479.1
     - 28.3
     - yes
   * - OTA
     - prc
     - p
     - 78.4
     - 22.2
     - 0.0
     - 9.5
     - 78.4
     - 31.7
     - yes
   * - OTA
     - prm
     - p
     - 28.9
     - 24.9
     - 572.2
     - 0.0
     - 601.1
     - 24.9
     - yes
   * - OTA
     - qa1
     - p
     - 45.1
     - 10.6
     - 28.7
     - 0.5
     - 73.8
     - 11.1
     - yes
   * - OTA
     - qa2
     - p
     - 6.2
     - 11.0
     - 27.0
     - 0.5
     - 33.2
     - 11.5
     - yes
   * - OTA
     - qb1
     - p
     - 8.5
     - 10.8
     - 40.9
     - 0.5
     - 49.4
     - 11.3
     - yes
   * - OTA
     - qb2
     - p
     - 5.8
     - 15.1
     - 27.0
     - 0.5
     - 32.7
     - 15.7
     - yes
   * - OTA
     - tref
     - p
     - 17.4
     - 15.5
     - 150.7
     - 9.2
     - 168.1
     - 24.7
     - yes
   * - OTA
     - vbn
     - n
     - 21.6
     - 586.7
     - 0.8
     - 18.9
     - 22.4
     - 605.5
     - yes
   * - OTA
     - vcl
     - p
     - 119.7
     - 46.5
     - 0.2
     - 0.3
     - 119.9
     - 46.9
     - yes
   * - OTA
     - vcn
     - n
     - 3.6
     - 45.9
     - 0.7
     - 84.2
     - 4.3
     - 130.1
     - yes
   * - OTA
     - vcnh
     - n
     - 9.5
     - 3432.1
     - 0.0
     - 131.9
     - 9.5
     - 3564.0
     - yes
   * - OTA
     - vcp
     - p
     - 685.8
     - 46.1
     - 12.4
     - 3.0
     - 698.3
     - 49.1
     - yes
   * - buffer
     - dd
     - p
     - 12.1
     - 4.4
     - 13.1
     - 2.1
     - 25.2
     - 6.5
     - yes
   * - buffer
     - dn
     - n
     - 2.7
     - 52.7
     - 1.2
     - 25.0
     - 3.9
     - 77.7
     - yes
   * - buffer
     - dsk
     - n
     - 0.0
     - 11.0
     - 0.0
     - 11.0
     - 0.0
     - 21.9
     - yes
   * - buffer
     - fol_gate
     - p
     - 1028.8
     - 37.1
     - 74.2
     - 0.0
     - 1103.0
     - 37.1
     - yes
   * - buffer
     - vb
     - n
     - 9.4
     - 496.7
     - 0.8
     - 20.4
     - 10.2
     - 517.2
     - yes
   * - buffer
     - vm
     - n
     - 0.5
     - 22.6
     - 0.0
     - 37.7
     - 0.5
     - 60.3
     - yes

Two nets miss:

- **ib_fol**, the follower-boost diode, has 17.3 fF to vin against 85.2 fF to
  vss and needs 67.9 fF more to vin. Its diode is a 5 by 1 um PMOS, and most
  of the vss side is wiring (76.4 fF). The 6 by 6 um MIM that was tried
  there (72.7 fF) would hold it by 4.8 fF, but with its twin on pld it cost
  phase margin (see below).
- **good**, in the bias block's good chain, has 3.8 fF to vin against 5.6 fF
  to vss and needs 1.8 fF more to vin.

Wiring and MIM alone miss 12 nets in the same run. The mirror devices' own
gate capacitance to vin holds the OTA's pair-load copies (pa1 to pb2), the
detector nodes qa2, qb1 and qb2, the load-share diode pld, good_b and
sense_drop. sense_drop holds by 0.1 fF and good_b by 0.5 fF, so a small
change in their wiring can turn them. Hand runs of the same bench at 0 and
10 mA (not part of CI) miss the same two nets, with ib_fol needing 69.6 and
68.0 fF.

Design failures met on supply edges:

- **The sequencer restarted the regulator on a 1 V/us fall at ss_cold.** With
  the third cut's bias, bok fell during the fall from 5.5 to 3.0 V, the
  sequencer dropped ss_rel and pg, the clamp pulled ref_ss to 0 V, and the
  5 mA sink pulled vout to -0.86 V (line_step, ss_cold, commit b628372).
  vout was back within 10 mV 14.9 us after the edge. The bias branch's rework
  (6fa53e6) keeps bok high and pg held, and the return takes 3.46 us.
- **The references droop on the fall, so vout dips to 1.717 V at ss_cold.**
  With the bias branch merged, bok stays high, but ngate still falls 40 mV
  during the 2.5 us edge and ib_ota's VSG 97 mV, so vcn falls 0.15 V, vbn
  0.2 V and vb 0.25 V, and vcp lags vin by 0.55 V (probed copy of the ss_cold
  deck, e2da250 merged with 6fa53e6). Their feeds are PMOS copies on ib_ota and ib_buf, and a hold
  capacitor with a diode across it only rides through a feed that stays put.
  x follows vcn from 0.29 to 0.12 V, and vcn takes about 5 us to come back,
  which sets the 3.5 us return. Probed copies on the third cut's bias read a
  125 mV VSG drop with 1 pF from pgate and pcasc to vin added, and 76 mV with
  the start-up stack's gates also fed from a copy of ngate. The fix lies in the bias
  current during the edge, or in feeds that hold their own VSG for the edge
  and still settle within the 5 us return. Open (line_step_low), see the
  next item.
- **The bias loop loses the charge of its PMOS gate wiring on the fall.**
  With the 6 um MIMs added, vout dips to 1.7121 V at ss_cold (line_step,
  commit 110d628). A probed copy of that run reads the loop current across
  the degeneration resistor: it falls 38% through the 2.5 us fall and rises
  20% through the rise. While vin falls, pgate and pcasc must fall with it,
  and their wiring to vss and to NMOS nets (about 120 fF in the extraction:
  ncasc, sense, start and vss) gives up charge that their diode then does
  not carry. At 1 V/us that is 0.12 uA against a loop current of 0.76 uA,
  and the beta multiplier's positive feedback multiplies it by 2 to 3. ib_ota
  loses its own 115 fF the same way, and vcn's wiring to nets that follow vin
  (about 155 fF) draws 0.15 uA from its 0.25 uA feed. A capacitor from such a
  net to its own rail does not help, because the diode takes it to the same
  error within (C1 + C2)/gm, tens of ns.

  The cure is a capacitor to vin on an NMOS source node, which draws C dV/dt
  out of it so that the loop, or a cascoded output sink, carries that much
  more while vin falls. 12 by 12 um on degen and 8 by 8 um on ota_src and
  buf_src to vin, with vcn's diode and feed moved behind xrvcn at four units,
  held vout to 1.7644 V at ss_cold and 1.7698 to 1.7764 V at the other
  corners, with the loop, undershoot and PSRR rows no worse and the 20 us
  wake-up rows met (commit 79efa30). The same capacitors took bias_startup to 2.89 us at ff_hot and
  ff_cold, because the startup bench simulates the bias block alone, as its
  schematic, with none of the wiring they cancel, and in its 1.1 V/us ramp
  the output stays more than 5% low until the ramp ends. That bench allows
  only about 20 fF on degen and 30 fF on each sink, worth less than 10 mV,
  so the change was withdrawn (commit 551d72a) and the row stays open. The
  fix left is to take the wiring of pgate, pcasc and ib_ota off vss and the
  NMOS nets in the layout, or to compensate falls only. A probe with all of
  that wiring moved to vin read 1.7462 V at ss_cold, so the layout route
  needs the vcn change as well.
- **MIMs on the load-share and follower-boost diodes cost phase margin.**
  6 by 6 um from pld and from ib_fol to vin took the loop's worst margin at tt
  from 55.1 to 52.8 degrees (loop bench, extracted core, commits b628372 and
  e2da250). ff_hot read 46.8 degrees in CI's run on 5c24c3e, only 1.8 above
  the row, so they were removed.
- **The 6 um MIMs moved ea's wiring.** Drawn as a row of their own below the
  fast row, they raised ea_other from 63.99 to 64.44 fF. Drawn beside the
  existing hold capacitors they leave it at 63.73 fF (commit b628372).

Bias start-up and bias good, fourth cut
---------------------------------------

The beta multiplier has a zero-current state, so a start-up branch injects
current until the loop runs. A pull-up of seven 0.42 by 20 um PMOS in series,
gates on vss and enabled by en_hb, charges the start node, and a loop copy of
six units (xnstartoff, 12 by 2 um) discharges it. While start is high, xnkick
pulls the PMOS cascode gate down, xnstart holds the bias-good node low and
xnsensestart holds sense low. The bias-good chain then decides in three more
steps: the sense copy of six (xpsense) against its unit sink sets sense at vin
less a diode and a resistor drop, the detector xndetect against its 0.25 uA
load copy sets vin_low, and the good copy xpgood against the two pull-downs
sets good, which two inverters take to bok_h.

Every step is a race between two currents. We hold each winner at least three
times above its loser at every corner, at 3.0 and 5.5 V and at 3 sigma of the
devices. The table gives the currents of probe copies of each contender, placed
in a copy of the block with their drains held (start at 0.7 V, vin_low at
0.8 V, good at 1 V) and their gates offset by 3 sigma of their difference to
their mirror's diode (12 mV um for PMOS and 8.2 mV um for NMOS), the loser made
stronger and the winner weaker at once. The pull-up does not follow the loop,
so its race is also given with the loop current 3 sigma low, 32% under its
nominal value (the start bench's 300 samples read a sigma of 10.8% at ss_cold
and 10.1% at ff_cold). These are hand runs of the kit's corner models on the
schematic of commit fb3bb8f and are not part of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - vin (V)
     - Loop (uA)
     - Pull-up (uA)
     - Turn-off copy (uA)
     - Ratio, and with the loop 3 sigma low
     - Sense copy / sink
     - Detector / load at 0.8 V
     - Good copy / pull-downs
   * - tt
     - 3.0
     - 1.017
     - 0.171
     - 5.96
     - 34.8, 23.7
     - 6.43 / 1.18 = 5.4
     - 12.0 / 0.45 = 27
     - 0.36 uA / 7 pA
   * - tt
     - 5.5
     - 1.060
     - 0.710
     - 6.09
     - 8.6, 5.8
     - 6.54 / 1.21 = 5.4
     - 187 / 0.46 = 410
     - 0.38 uA / 7 pA
   * - ss_cold
     - 3.0
     - 0.760
     - 0.176
     - 4.44
     - 25.2, 17.1
     - 4.41 / 0.92 = 4.8
     - 11.2 / 0.37 = 30
     - 0.28 uA / 2 pA
   * - ss_cold
     - 5.5
     - 0.794
     - 0.772
     - 4.55
     - 5.9, 4.0
     - 4.51 / 0.94 = 4.8
     - 239 / 0.38 = 630
     - 0.30 uA / 2 pA
   * - ss_hot
     - 3.0
     - 1.071
     - 0.132
     - 5.85
     - 44.2, 30.0
     - 7.07 / 1.21 = 5.8
     - 8.7 / 0.45 = 19
     - 0.37 uA / 54 pA
   * - ss_hot
     - 5.5
     - 1.108
     - 0.546
     - 5.95
     - 10.9, 7.4
     - 7.17 / 1.23 = 5.8
     - 138 / 0.46 = 300
     - 0.39 uA / 53 pA
   * - ff_cold
     - 3.0
     - 0.972
     - 0.226
     - 6.24
     - 27.6, 18.8
     - 5.86 / 1.17 = 5.0
     - 17.0 / 0.46 = 37
     - 0.36 uA / 2 pA
   * - ff_cold
     - 5.5
     - 1.021
     - 0.947
     - 6.41
     - 6.8, 4.6
     - 6.00 / 1.20 = 5.0
     - 255 / 0.46 = 550
     - 0.51 uA / 2 pA
   * - ff_hot
     - 3.0
     - 1.399
     - 0.169
     - 8.17
     - 48.4, 32.9
     - 9.37 / 1.57 = 6.0
     - 11.5 / 0.57 = 20
     - 0.49 uA / 320 pA
   * - ff_hot
     - 5.5
     - 1.451
     - 0.668
     - 8.33
     - 12.5, 8.5
     - 9.51 / 1.60 = 5.9
     - 146 / 0.58 = 250
     - 0.67 uA / 310 pA

The loop column is the nominal ib_ota copy. In the dead state the same
pull-up (0.13 to 0.94 uA, 3 sigma weak) faces the turn-off copy's leakage with
its gate on vss, at most 30 pA (ff_hot, 3 sigma strong), and xnstart and
xnsensestart, gates at vin, take good and sense low against copies that carry
nothing. The detector race is taken at 3.0 V, the lowest supply at which bok_h
must stay high. Below the trip its loser becomes the winner, and the trip
levels are given further down.

The supply edges move every gate net, and each is held to its own rail by more
capacitance than it has to the other one. The table lists the capacitance that
Magic extracts from each bias net to vin and to vss (core of commit fb3bb8f),
with what else holds it. MIM values are estimates from the drawn area.

.. list-table::
   :header-rows: 1

   * - Net
     - Gates
     - To vin (fF)
     - To vss (fF)
     - Also held by
   * - pgate
     - PMOS
     - 29.6
     - 28.6
     - 64 um2 of PMOS mirror gates in saturation, roughly 0.13 pF to vin
   * - pcasc
     - PMOS
     - 23.1
     - 23.0
     - xcpcasc to vin, 5 x 5 um (about 55 fF)
   * - sense_drop
     - PMOS
     - 5.9
     - 10.9
     - 16 um2 of xpshift gate to sense_top, which sits just below vin
   * - ngate
     - NMOS
     - 0.7
     - 68.6
     - 168 um2 of NMOS gates
   * - ncasc
     - NMOS
     - 1.4
     - 23.2
     - 128 um2 of NMOS cascode gates
   * - start
     - NMOS
     - 0.9
     - 8.6
     - xnstartoff in triode, at least 4.4 uA
   * - sense
     - NMOS
     - 17.1
     - 45.4
     - xcsense to vss, 10 x 10 um (about 0.21 pF)
   * - vin_low
     - NMOS
     - 1.7
     - 3.4
     - xndetect in triode, at least 8.7 uA at 3.0 V

good, good_b and bok_h are driven from rail to rail, en_h and en_hb come from
the up-shifter, and the pull-up's gates sit on vss, so none of them is listed.

The brown-out detector trips as vin falls and returns with about 0.14 V of
hysteresis. At 1 V/us the drop comes 0.24 us (tt) to 0.28 us (ss_hot) after
vin passes the slow trip level. The sense chain alone takes 0.14 us of it, and
the filter xcsense adds 0.10 to 0.13 us (hand runs of the same bench without
xcsense). The filter is kept that small so that a brown-out at 1 V/us still
drops bok_h before vin reaches 2.3 V, while glitches of the sense node shorter
than about 0.1 us pass unseen. Levels are from the bias_edges bench at commit
fb3bb8f.

.. list-table::
   :header-rows: 1

   * - Corner
     - Falls at, slow (V)
     - Returns at, slow (V)
     - Falls at, 1 V/us (V)
     - Lowest bok_h in the 5.5 to 3.0 V edges (of vin)
   * - tt
     - 2.540
     - 2.678
     - 2.299
     - 1.000
   * - ss_cold
     - 2.607
     - 2.724
     - 2.331
     - 1.000
   * - ss_hot
     - 2.556
     - 2.717
     - 2.274
     - 1.000
   * - ff_cold
     - 2.525
     - 2.639
     - 2.322
     - 1.000
   * - ff_hot
     - 2.508
     - 2.671
     - 2.304
     - 1.000

Under mismatch the trip follows the loop current, whose drop across the sense
resistors sets sense. In 30 hand-run samples of the slow case at ss_cold (the
highest trip), bok_h fell at 2.613 V with a sigma of 48 mV and returned at
2.730 V with a sigma of 58 mV, at most 2.854 V (commit fb3bb8f). Mean plus
3 sigma of the return is 2.90 V, so bok_h is high at 3.0 V, with 0.1 V to
spare at 3 sigma.

The bias block draws 3.74 uA from vin at tt, 3.3 V, for the loop, start-up and
bias good (3.65 uA before this cut), and its three outputs carry 3.05 uA,
slightly over their 3 uA share, as before. In power-down the block leaks at
most 0.6 nA (ff_hot, 5.5 V). These are hand runs of the block with the
startup bench's loads. The macro reads 48.30 uA in the quiescent bench at tt
and 0.022 uA in the powerdown bench at ff_hot (commit fb3bb8f).

Design failures met in the fourth cut:

- **bok_h stayed low in 5% of mismatch samples at ss_cold, 5.5 V.** The start
  node never fell. The pull-up, gates then on ngate, carried up to 0.89 uA at
  5.5 V with its devices 3 sigma strong (ff_cold), and the turn-off copy was a
  single unit of 0.72 to 1.36 uA at 3 sigma weak, so the race stood at 1.0 at
  ss_cold and 1.1 at ff_cold, 5.5 V (the probe above, on the block of commit
  1a5cf10). In a part with a low loop current the start node settled at 0.5
  to 0.9 V, where xnstart (2 by 0.5 um) sinks more than the 0.25 uA good
  copy, so bok_h rose for a moment and fell again. Hand reruns of
  samples 117 and 122 of the startup bench at ss_cold, 5.5 V, showed start
  drifting to 0.82 and 0.89 V and bok_h falling at 5 to 8 us, with the loop
  at 0.56 to 0.75 uA. The startup bench did not flag them, since it reads only
  bok's first rise, but its settle figure exceeded 2 us in 4 of those 300
  samples (117, 122, 218 and 234, up to 8.8 us) and 1.2 us in two more (173
  and 241), which its row, judged without samples, does not see. After the
  fix its 300 samples settle within 0.27 to 0.35 us and raise bok within 0.66
  to 0.69 us (commit 6bc5375). The start bench of the block alone (bok over the last 2 us of
  10 us after a real enable) failed samples 90, 122, 173 and 241 of 300 at
  both ss_cold and ff_cold, 5.5 V, on the block of commit 1a5cf10. Device order changes the
  draws, so these are not the numbers seen in the whole regulator. The turn-off
  copy is now six units, the pull-up is 140 um long with its gates on vss, and
  the start bench holds all 300 samples at both corners (commit fb3bb8f). In
  the whole regulator, 100 hand-run samples of the regulation bench at
  ss_cold, 5.5 V, on the extracted core of the same commit all came up with
  bok high, where the same sweep had failed 15 of 299 before. The sense copy,
  a ratio of 2 to its sink (1.6 at 3 sigma), is now 6 as well.
- **A 1 V/us supply fall dropped bok_h through the same race.** In the
  line-step bench at ss_cold on the extracted core of commit 1a5cf10, ngate
  sagged by up to 120 mV as vin fell, partly through 38 fF of coupling from the
  pull-up's gates over their well. The single-unit turn-off copy lost, start
  rose to 0.99 V, and good fell with it, so bok_h was below half of vin on
  and off from 16.02 to 18.46 us, while sense and vin_low stayed where they
  should. With the pull-up's gates on vss, ngate couples 0.7 fF to vin, start
  stays below 11 mV and bok_h stays at vin through both edges of the same
  bench (commit fb3bb8f). Hand reruns of the bench with bok saved at tt,
  ss_hot, ff_cold and ff_hot (commit 0b43dd3, the same circuit and layout)
  held bok_h within 0.02% of vin, with start below 10 mV. vout still dips to
  1.7207 V at ss_cold, against 1.746 V (line_step_low, pending, 1.695 V
  before), which is outside the bias block. The other corners read 1.7621 V
  (ss_hot) to 1.7747 V (ff_hot).
- **The larger copies slowed bok.** Copies of six at L = 4 put 96 um2 of
  gate each on ngate and pgate, and with hold capacitors of 8 by 8 um
  on both PMOS gate nets the loop took longer to settle after the kick. bok
  followed enable by 2.34 us at ss_hot, 3.0 V, against 1.36 us before
  (startup bench). Copies of the same ratio at L = 2, and a hold capacitor on
  pcasc alone, give 1.81 us at ss_hot (0.51 to 1.81 us over the corners) and a
  settle time of 0.94 us at most (startup bench, every corner, commit
  fb3bb8f). The pull-up's own delay stays: at ss_hot, 3.0 V, it needs about
  0.6 us to lift start. The wake-up bench reads pg at 17.38 us at ss_hot and
  settles at 17.91 us at ss_cold, no load (against 16.63 and 17.35 us before),
  inside the 20 us rows.
- **The bias-alone edge bench does not see the line-step failure.** On the
  schematic the block of commit 1a5cf10 also held bok_h through the 1 V/us
  edges, because the coupling that weakened its race is in the extraction. The
  bias_edges rows guard the brown-out and the edges of the schematic, and the
  extracted block is judged by the line-step bench.

Comparator and level shifters
-----------------------------

- **Comparator hysteresis of 32 mV.** A 4/2 pair at 0.25 uA sat near strong
  inversion and the first switched mirror step was large. The pair is 16/1 and
  the mirror step 0.95/1.055.
- **18 mV of apparent hysteresis with the switch disabled.** The slow ramp had
  to charge about 20 fF of second-stage gate. That device is now 0.5/0.5.
- **lsup came up with out at vin** when only a keeper was fitted, because the
  load's PMOS gate coupled out toward vin before outb passed a threshold. A
  MIM capacitor from outb to the supply that comes up first was added.
- **With the capacitor alone, out came up at 2.2 V (lsup) and 0.23 V
  (lsdown).** The capacitor does not hold out while the latch is undecided, so
  the keeper stays as well.

- **A bias start-up of 3.995 us that was not the bias.** At ff_cold and at the
  ss_5v5_cold crossing the startup bench read the last 95% crossing of the
  enable case at 5.0 us, the breakpoint where the other case's supply ramp
  ends. Every bias node had settled by 1.2 us. The trapezoidal rule rang in the
  load diode's current, alternating between 91% and 108% from step to step,
  and the breakpoint reset it. The startup bench integrates with Gear (0.16 us
  at ff_cold).

Current limit, fourth cut
-------------------------

The limiter reads the second sense copy xsl (1:200, one 20 um finger). Its
drain isl is held at vout by a common-gate pair (xnhr on vout, xnho on isl)
whose current is folded at f through the cascode xphc into hg, against the
sink xnsg. hg drives the hold device xnh into the measuring node meas, which
sits across xrm, 49 to 72 mV at the limit. Because of the fold, hg can sit a
threshold below isl, so the hold works from a short to vout at 1.9 V (below).
In a short hg rises to f and xnh is a closed switch, so isl ends 9 to 19 mV
above meas.

Two NMOS diodes at 5:1 density carry equal copies of ib_lim, so cs (on meas)
and cr (on vss) are equal when meas is nUT ln 5 above vss. xnr copies cs and
pulls lim_g down against xpu, a copy of cr's branch through xnq and xpq. xnr's
current grows exponentially with the excess, so the pull-down is class AB,
and at rest it carries a fifth of xpu's current with lim_g 16 to 24 mV below
vin. xlimpu then rests at leakage (fA to pA over the corners). lim_h is a fifth
of xlimpu's current (xplf) against xnlf, then two inverters.

The limiter loop is compensated by a Miller capacitor, xclm (7 by 7 um), from
ea to lim_g beside xlimpu in the core. In a short ea has no output pole behind
it, and the OTA's pull-down grows with the sense current (its tails follow
isense), so a pull-up that acts on ea as a current source faces a positive
loop of its own. With xclm across xlimpu, ea is a low-impedance node inside
the limiter loop, lim_g carries the loop's one integrator, and the OTA's share
is divided by xlimpu's gm. The OTA's pull-down per unit of pass current over
xlimpu's gm per unit of its own current is gm_p nUT / I_pass, which a hand
estimate puts at 0.15 to 0.3 near the limit, so that positive loop stays below
unity while xlimpu runs in weak or moderate inversion. xc1 is 11.6 um instead
of 13 um, which puts the tt undershoot back where it was (133.17 against
133.16 mV, load_step bench, schematic).

The soft restart mirrors an eightieth of xlimpu's current onto ref_ss (xrscp
0.5/0.5, xrsd 1/2, xrsk 1/8), so in a short ref_ss settles at 0.88 to 1.10 V
and the OTA's pull-down settles at what xlimpu then carries, 14 to 40 uA
(table). When the short ends, vout rises at the limit current until the OTA,
now with fb above ref_ss, turns the pass device off, and it then follows ref_ss
back up.

Sizes in the drawn core that changed with the limiter:

.. list-table::
   :header-rows: 1

   * - Device
     - Staging commit 8946961
     - Now
   * - xlimpu
     - 5/0.5
     - 10/0.5
   * - xclm (new)
     - none
     - MIM 7 by 7 um, ea on the top plate
   * - xc1
     - MIM 13 by 13 um
     - MIM 11.6 by 11.6 um
   * - xrsk
     - 1/2
     - 1/8
   * - xnlim, xnlimc
     - 4/4
     - 2/4

xsl, xrscp (0.5/0.5) and xrsd (1/2) are unchanged. In the limiter, which stays a
schematic, xrm is an n-diffusion resistor (res_generic_nd, 4 by 16.4 um).

The table is the short bench (bench/short.sp, schematic, static enables, no
load, 50 mohm from 5 to 25 us) on commit d9a2cfc. The supply current is
averaged from 7 to 25 us, and its peak is taken from 5 to 7 us. xlimpu's
current and the OTA's net pull-down at ea (xcas less xoua, xoub, xlps and xrpc,
plus the clamp) come from a probe copy of the same deck with the devices'
drain currents saved.

.. list-table::
   :header-rows: 1

   * - Corner
     - Limit, mA
     - Peak to peak, %
     - First 2 us peak, mA
     - Return peak, V
     - Return, us
     - xlimpu peak, mA
     - xlimpu held, uA
     - OTA pull-down peak, mA
     - OTA pull-down held, uA
     - isl held, mV
     - ref_ss held, V
   * - tt, 3.3 V
     - 26.23
     - 0.18
     - 561
     - 1.8043
     - 3.86
     - 0.74
     - 19.3
     - 5.56
     - 19.3
     - 74
     - 1.05
   * - ss_cold, 3.0 V
     - 21.99
     - 0.14
     - 499
     - 1.8002
     - 3.99
     - 0.74
     - 14.1
     - 6.09
     - 14.1
     - 61
     - 1.10
   * - ss_hot, 3.0 V
     - 26.86
     - 0.19
     - 372
     - 1.8040
     - 5.34
     - 0.40
     - 18.8
     - 4.75
     - 18.8
     - 91
     - 1.06
   * - ff_cold, 5.5 V
     - 26.32
     - 0.13
     - 1175
     - 1.8055
     - 3.62
     - 3.06
     - 31.7
     - 6.59
     - 31.6
     - 57
     - 0.93
   * - ff_hot, 5.5 V
     - 32.22
     - 0.15
     - 649
     - 1.8102
     - 4.20
     - 1.51
     - 39.6
     - 5.31
     - 39.6
     - 85
     - 0.88

The OTA's pull-down peak includes the charge that Cc dumps through xcas as
vout falls, so it is not the boosted DC pull-down of the plan, which this probe
does not separate. The return peak is vout's final value at every corner: vout
comes back through the soft start with no overshoot. lim reads 1.6 to 1.95 V
(vaon) during every short, and at most 29 uV before it and from 15 us after
its end.

Before the limiter (extracted core, regulation deck) the short drew 1.21 A
peak and 0.93 A held at ff_hot, 5.5 V, with a return peak of 4.50 V, and
54 mA with a 2.00 V return peak at ss_cold, 3.0 V. With it (schematic) the
short holds 32.2 mA at ff_hot and 22.0 mA at ss_cold, and vout returns to
1.8102 and 1.8002 V without overshoot. The first 2 us still peak at 0.37 to
1.17 A, the current that the pass device carries before the limiter and the
Miller loop have pulled ea up.

The hold's ratio error comes from a DC probe of the pass device and its copy
at tt with 27 mA: the ratio moves 4.7% per 100 mV of sense-drain voltage at
5.5 V and 4.2% at 3.0 V. With isl 57 to 91 mV above a shorted vout the sense
reads 2.6 to 4.0% low, so the limit reads that much high.

Sense hold over the output range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

xnhr and xnho (nfet_g5v0d10v5, 4/2) sit in isolated p-wells tied to their
sources, so hr is only 0.69 to 0.87 V above vout (2.76 V at most, ss_cold,
vout at 1.9 V), which leaves room under a 3.0 V vin. With the body at vss the
pair needs about 1.3 V above vout, more than vin allows. f is held 0.18 to
0.45 V below vin by the cascode's gate, a long diode (xpcd, 0.42/20) on a
small copy of cr's current, so xnho keeps 0.9 V or more across it with isl at
1.9 V. The fold carries two quarters of ib_lim (xpfo) against one in xnsg, so
xnho runs at about xnhr's current. xchm, the hold loop's Miller capacitor, is
3 by 3 um (18 fF); a larger one slows the short (see the design failures
below). In power-down hr is switched to vout and f to vin, since hr or f at
vss would forward-bias the pair's drains to their p-wells while vout is up.
The p-wells need a deep n-well in the layout; its junction and capacitance
are not in the schematic.

We measured isl - vout with a probe deck of our own (bias block, blevreg_pass
and the limiter, pass gate at a fixed VSG, vout ramped from 1 mV to 1.9 V in
190 us, schematic). The pass currents are at vout = 1.8 V and rise 31 to 48%
towards a short, where xnh is a switch and isl is set by meas and xnh's
on-resistance in both versions.

.. list-table:: isl - vout (mV) against vout, hold probe
   :header-rows: 1

   * - Corner, pass current, version
     - 1 mV
     - 0.3 V
     - 0.6 V
     - 0.9 V
     - 1.2 V
     - 1.5 V
     - 1.8 V
     - 1.9 V
     - Ratio at 1.8 V
   * - tt, 10.1 mA, 5fed467
     - 42
     - -1
     - -2
     - -13
     - -256
     - -554
     - -854
     - -954
     - 165.7
   * - tt, 10.1 mA, 2ef4f93
     - 42
     - 9
     - 9
     - 8
     - 8
     - 7
     - 6
     - 6
     - 200.3
   * - tt, 26.4 mA, 5fed467
     - 102
     - -1
     - -1
     - -3
     - -125
     - -419
     - -718
     - -818
     - 176.9
   * - tt, 26.4 mA, 2ef4f93
     - 102
     - 9
     - 9
     - 8
     - 8
     - 7
     - 6
     - 6
     - 200.2
   * - ff_hot, 10.1 mA, 5fed467
     - 41
     - -2
     - -7
     - -80
     - -362
     - -660
     - -959
     - -1059
     - 165.1
   * - ff_hot, 10.1 mA, 2ef4f93
     - 91
     - 85
     - 80
     - 76
     - 72
     - 69
     - 66
     - 65
     - 201.6
   * - ff_hot, 32.1 mA, 5fed467
     - 116
     - 0
     - -4
     - -11
     - -182
     - -475
     - -774
     - -874
     - 180.8
   * - ff_hot, 32.1 mA, 2ef4f93
     - 118
     - 86
     - 81
     - 77
     - 73
     - 70
     - 67
     - 66
     - 201.2
   * - ss_cold, 10.0 mA, 5fed467
     - 42
     - -1
     - -2
     - -4
     - -160
     - -458
     - -758
     - -858
     - 168.6
   * - ss_cold, 10.0 mA, 2ef4f93
     - 42
     - 10
     - 9
     - 8
     - 8
     - 7
     - 6
     - 6
     - 201.5
   * - ss_cold, 21.6 mA, 5fed467
     - 85
     - -1
     - -1
     - -3
     - -72
     - -364
     - -664
     - -764
     - 176.6
   * - ss_cold, 21.6 mA, 2ef4f93
     - 85
     - 10
     - 9
     - 9
     - 8
     - 7
     - 6
     - 6
     - 201.1

The ratio is the pass current over xsl's. At 1.8 V it is 200 within 0.8% at
the three corners, against 10 to 17% low before (the sense read 11 to 21%
high). At ff_hot isl stays 65 to 86 mV above vout. The fold's source xpfo has
only 0.45 V across it there, while the copies it is balanced against (xphr,
and xpcr behind xnsg) have 3 to 5 V, so at 5.5 V xnho carries well under
xnhr's current. That offset moves the ratio by 0.6 to 0.8% at 1.8 V, and by
1.2% in a short at the 10 mA setting (209.2 against 206.7). A third quarter
in xpfo centres ff_hot (-11 to 9 mV) but puts tt 31 to 34 mV and ss_cold 24
to 28 mV below vout, so it was not taken. After a 20 mV step of vout in the
same probe (vout at 0.5 and 1.8 V, VSG of 0.7 to 1.3 V, tt, ff_hot and
ss_cold, 2 ns steps) isl overshoots its settled value by at most 4.2 mV and
then holds within 0.1 uV peak to peak. Without xchm the overshoot was up to
10.7 mV.

The benches on the schematic, commit 2ef4f93:

.. list-table:: short bench, 2ef4f93
   :header-rows: 1

   * - Corner
     - Limit, mA
     - Peak to peak, %
     - First 2 us peak, mA
     - Return peak, V
     - Return, us
   * - tt, 3.3 V
     - 26.20
     - 0.04
     - 582
     - 1.8043
     - 3.66
   * - ss_cold, 3.0 V
     - 21.96
     - 0.05
     - 502
     - 1.8002
     - 3.85
   * - ss_hot, 3.0 V
     - 26.83
     - 0.03
     - 395
     - 1.8041
     - 5.13
   * - ff_cold, 5.5 V
     - 26.34
     - 0.38
     - 1181
     - 1.8055
     - 3.34
   * - ff_hot, 5.5 V
     - 32.23
     - 0.61
     - 656
     - 1.8102
     - 3.79

lim_high, lim_low and enabled are 1 at every corner. The limit_edge bench
(load ramped from 5 to 45 mA with vout at its set point) raises lim at 27.16,
23.92, 27.81, 24.93 and 29.40 mA at tt, ss_cold, ss_hot, ff_cold and ff_hot,
with vout at 1.744 to 1.803 V, against 21.2 to 25.9 mA on 5fed467. The edge
and the short now agree within 4% at tt and within 9% at every corner.

The limiter bench reads a rest current of 2.69 uA at tt (1.94 at ss_cold,
5.47 at ff_hot) and 0.08 nA in power-down at tt, against 2.43 uA and 0.07 nA
on 5fed467. In power-down ib_lim, vc, f, pq and lim_g are at vin, hg, cs, cr,
lf and meas at vss, and hr at vout, which is a fixed 1.8 V source in that
bench (commit 209d792, the same power-down circuit). The powerdown bench reads
0.46 nA at tt, as before. At tt on the schematic the quiescent bench reads
51.82 uA, load_step 133.09 mV and the loop bench 40.61 degrees and 12.18 dB,
against 40.30 degrees and 12.16 dB on 5fed467 (the loop bench's 45 degree row
is judged on the extracted core). The overload bench (sequencer, 15 ohm)
meets its rows at tt and ff_hot:

.. list-table:: overload bench, 2ef4f93
   :header-rows: 1

   * - Corner
     - Return, us
     - Return peak, V
     - Power-good return, us
   * - tt
     - 3.64
     - 1.8043
     - 3.13
   * - ff_hot
     - 3.78
     - 1.8102
     - 4.63
The benches that the limiter could move, at tt on the schematic, against the
staging stub:

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - 8946961
     - With the limiter
   * - quiescent, iq
     - 50.29 uA
     - 51.64 uA (d9a2cfc)
   * - regulation, vout at 0 and 10 mA, 3.0 V
     - 1.8045, 1.7971 V
     - 1.8045, 1.7970 V (be976b9)
   * - regulation, vout at 0 and 10 mA, 5.5 V
     - 1.8018, 1.7964 V
     - 1.8018, 1.7965 V (be976b9)
   * - regulation, 3 sigma of 30 samples, low at 5.5 V and high at 3.0 V
     - 1.75365, 1.83824 V
     - 1.75343, 1.83810 V (be976b9)
   * - load_step, undershoot
     - 133.16 mV
     - 133.17 mV (753de96)
   * - loop, phase margin, crossing, gain margin
     - 37.66 degrees, 15.46 MHz, 12.04 dB
     - 40.27 degrees, 15.66 MHz, 12.19 dB (753de96)
   * - wakeup, settle and pg at no load
     - 11.70, 11.88 us
     - 11.44, 11.63 us (13e3ba1)
   * - wakeup, dip of the step after pg
     - 127.69 mV
     - 127.17 mV (13e3ba1)
   * - powerdown, ipd
     - 0.42 nA
     - 0.46 nA (d9a2cfc)

Each figure names the commit it was run on. xrm and xrsk, which changed after
some of them, carry no current outside a limit, and the ea shunt does not
enter the DC figures. The loop gains 2.6 degrees, because xclm reaches vin
through lim_g's triode pull-up and is partly resistive at the crossing. The
wake-up is 0.25 us earlier. Its cause was not traced; the halved xnlim, which
loads the bias loop less, is a candidate. psrr and line_step were not run. lim
stayed below 43 nV and lim_g above vin - 0.32 V through the wake-up deck
(probe copy with lim saved; tt with and without the step after pg, ff_hot and
ss_cold at 10 mA, commit 13e3ba1). The line step was not checked for lim.

The limiter loop was judged by its step response, the start of the short in
the table: at every corner the supply current holds within 0.2% peak to peak
from 2 us after the short's start, with no ringing left. An AC run of the
limiter loop was tried with the loop opened at lim_g, but the operating point
came from the end of an oscillating transient and is not used.

The limiter's rest current at tt is 2.35 uA: the quiescent bench reads
51.64 uA against 50.29 uA with the staging stub, whose ib_lim diode drew 1.0 uA
(schematic, tt, commit d9a2cfc against 8946961).

- **The limit followed the bias current.** A reference of ib_lim across a
  res_high_po matched to xrm put the limit at 27.5 mA at tt, 21.4 mA at
  ss_cold and 57.7 mA at ff_hot, because the limit is then proportional to
  ib_lim, which spans 0.78 to 2.1 times its tt value over the corners. The
  reference is now the diodes' density ratio, nUT ln 5, which does not depend
  on the bias current.
- **With a res_high_po measuring resistor the limit spanned 20.4 to 36.6 mA.**
  nUT grows 44% from -25 to 85 C and res_high_po only 5.6%, so the limit grew
  35% from ss_cold to ss_hot and from ff_cold to ff_hot, and no scaling of xrm
  brought both ends inside. xrm is now n-diffusion (1.42e-3/K), and the limit
  spans 22.0 to 32.2 mA. The diffusion's own sheet spread (plus or minus 10% at
  the kit's corners) now sets most of what is left.
- **Relaxation with an R-C on lim_g.** With lim_g a resistive node at the
  crossing (60 to 300 kohm and 0.5 to 0.8 pF to vin), the supply current
  oscillated between nearly zero and 0.2 A with a 0.6 to 2 us period (tt). The
  OTA's pull-down grows with the pass current, which is a positive loop
  through ea, and above the R-C zero the limiter's proportional gain was below
  it. The Miller capacitor from ea to lim_g replaced the R-C.
- **Relaxation with a rest clamp on lim_g.** A PMOS that held lim_g at vin until
  the sense current was within 30% of the limit let go and came back during the
  short's first microsecond, and each time the limiter started again from vin,
  0.9 V from xlimpu's threshold. The clamp was removed, so lim_g rests on
  xpu's triode resistance, and xclm then shows at the main loop's crossing as
  in the table of the benches above.
- **The soft restart at a tenth made the OTA oscillate at ff_hot.** The
  short's first edge, with xlimpu at 1.5 mA, pulled ref_ss down to about
  0.5 V, where the OTA, below the limit with vout shorted, ran a relaxation of
  its own at about 5 MHz that the limiter only met at its peaks. At a fortieth
  the supply current still took 3 us to settle (235% and, with the n-diffusion
  xrm, 141% peak to peak from 2 us). At an eightieth ref_ss stays near 0.9 V,
  and every corner holds within 0.2% from 2 us after the short's start.
  Without the soft restart it settled at tt and ff_hot and returned with 1.883
  and 1.848 V peaks.
- **ref_ss fell while the limiter was off.** With xrsk three times xrsd (tt),
  ref_ss fell between pulses while xrscp was off and nrs stayed near 0.6 V,
  against the 3 uA that charges it through the soft-start resistor. The path
  was not traced, and it did not recur once xrsk was no wider than xrsd.
- **The sense hold stopped above about 0.95 V of vout.** The first hold drove
  xnh straight from the common-gate pair, whose output cannot go below isl,
  while xnh needs hg about 0.95 V. Above that xnho pulled hg up to isl, xnh
  ended diode-connected and isl sat near 0.95 V with vout at 1.8 V (hold probe,
  tt, 10 mA), so the sense read 11 to 21% high and limit_edge read 21.2 to
  25.9 mA (5fed467) against 22.0 to 32.2 mA in a short (d9a2cfc). With its
  body at vss the pair also ran out of room at 3.0 V, since hr needs about
  1.3 V above vout. An NMOS follower from hg to xnh's gate held isl within 5 to
  10 mV of vout at 10 mA but left 11.8% peak to peak in the short at ss_cold.
  The pair is now folded through a cascode, so hg can sit below isl, and its
  p-wells are tied to its sources (2ef4f93).
- **A native pair broke the device rule.** The first folded hold (f1a8f30)
  used nfet_05v0_nvt for xnhr and xnho to keep hr close to vout, but every
  block on vin must use g5v0d10v5 devices. The pair is now nfet_g5v0d10v5 in
  isolated p-wells tied to the sources, with hr 0.69 to 0.87 V above vout
  against 0.08 to 0.52 V with the native devices. It holds isl 6 to 10 mV
  above vout at tt and ss_cold (4 to 7 mV native) and 65 to 86 mV at ff_hot
  (40 to 55 mV native).
- **The hold's Miller capacitor slowed the short.** With the folded pair and
  xchm at 200 fF, isl fell from 1.8 V at 0.5 V/us after the short's edge,
  since the fold's spare current (about 0.2 uA at tt) had to slew xchm. Until
  isl came down xsl had less across it than the pass device, so the short's
  current sank from 33 to 26.2 mA over 4 us (20% peak to peak at tt, short
  bench). With 50 fF it still left 15.6% at ss_cold. xchm is now 18 fF, which
  leaves 0.03 to 0.61% and damps the hold's step response (4.2 mV overshoot on
  20 mV against 10.7 mV without it).
- **The fold's source was sized from the drawn ratio.** A 2/4 source for two
  quarters of ib_lim gave 1.3 times a 1/4 copy, not 2, because of the narrow
  width, and isl sat 35 mV above vout at tt. xpfo is two 1/4 devices (m = 2).
  The cascode's diode then went from 0.42/8 to 0.42/20, which gives the source
  more room and took the offset from 15 to 18 mV at tt and 25 to 28 mV at
  ss_cold down to 4 to 7 mV (native pair).
- **The limiter's rest current was 4.45 uA** with a 1 uA ib_lim, two mirrors
  between xnr and lim_g and the rest clamp. ib_lim is 0.5 uA, xnr drives
  lim_g directly, and the clamp is gone (2.35 uA).

Current limit, benches and open items
-------------------------------------

Three benches judge the limiter, each at every corner.

- The short bench shorts vout through 50 mohm for 20 us with static enables
  and no load. It is the shortest, and the planted fault that removes the
  pull-up reruns it.
- The overload bench is its twin with the sequencer live. After a real
  wake-up a 15 ohm load is switched onto vout for 20 us. At 1.8 V it would draw
  120 mA, so the limiter holds the pass current with vout partly down (0.30
  to 0.76 V on the limiter's first cut) and the main loop saturated, and pg
  falls and returns through the sequencer.
- The edge bench ramps a current load from 5 to 45 mA in 20 us with vout at
  its set point and reads the supply current where lim rises. With the first
  hold, which ended near 0.95 V of vout, it read 21.2 to 25.9 mA on the
  schematic against 22.0 to 32.2 mA in the short, because the sense copy read
  high at full output. With the hold over the whole range it reads 25.7 to
  30.2 mA over the corners on the extracted core, against 22.0 to 32.6 mA in
  the short (CI's run of 8879ab4).

The limiter loop's phase margin was not measured by an AC run, at the short
or at the edge of limiting. What stands for it is the step response: in the
short the supply current holds within 1.1% peak to peak from 2 us after the
fault at every corner, with no ringing left, and the edge bench's ramp shows
no oscillation at the point where lim rises (CI's run of 8879ab4).

The limiter rang in a short on the extracted core at the fast corners. In
CI's run of 02ab322 the supply current at ff_hot swung from 9 to 70 mA at
20 MHz from 2 us after the short and settled to 32.2 mA only after about 4 us
(short_ripple 188%), while the schematic had settled within 2 us. We read the
extracted wiring on ea and lim_g as the cause, but no AC run of the limiter
loop was made. Halving xnr and xnq (16 to 8 um, the same ratio, so the limit
does not move) and taking the lead capacitor xccs from 10 to 2.5 um square
settled it, 0.37% at ff_hot and 1.06% at ff_cold on the extracted core.
Halving the copies alone left 81% at ff_hot, a 5 um xccs alone 99%, and 4 um
copies with a 5 um xccs rang at 354% at ff_cold, so too little gain fails as
well (short bench, one run at one corner each, probe clones of 02ab322).

Two findings of the short and overload benches on the limiter's staging stub
(no limit) stand beside the fix.

- A 15 ohm overload left the unlimited macro stuck on at ff_hot. vout rose to
  4.8 V under the load and stayed at 5.48 V after it with pg high (overload
  bench, schematic, 8946961). The main sense copy's drain sits at its diode,
  not at vout, so with the pass device in triode it reports far more than
  I_pass/N and the OTA's load share holds ea low (isense at 4.59 V against
  0.59 V while regulating). With the limiter's first cut the same bench
  returned within 2% and pg rose again at every corner (schematic, 5c378a7).
  The stuck state itself was not removed from the main sense copy.
- pg has no overvoltage side. It stayed high with vout at 5.48 V in the case
  above. The comparator only checks the lower bound, as the specification's
  power-good asks.

Sequencer
---------

- **Counts ran at twice the clock.** adc_bridge outputs an unknown between its
  two thresholds, and Icarus took 0 to x to 1 as two rising edges. Every input
  bridge now has one threshold at half of vaon, as a CMOS input has.
- **Stimulus edges on clock edges** made results depend on event order. The
  bench clock is delayed by 100 ns.
- **Time reversal in the co-simulation during a supply ramp.** At tt the
  supply_ramp bench stopped with ngspice reporting a time reversal in the
  Icarus shim of d_cosim. d_cosim advances Icarus only after ngspice accepts a
  step, and when an output changed more than the model delay (then 1 ns)
  before the end of the step it shortened the step. ngspice then rejected the
  shortened step and retried at a time Icarus had already passed. The
  d_cosim delay is now 6 ns and every deck that includes the sequencer sets a
  5 ns largest step, so d_cosim never shortens a step. Limiting the step alone
  hid the error at some settings and kept it at others.
- **The bias-good shifter came up high with vin absent** in the supply_ramp
  operating point at tt. vaon now ramps in over the first 0.2 us of that
  bench.
- **A load step 1 us after power-good could not share a run with the wake-up
  timing.** At no load vout is still about 5% low when pg rises (tt and
  ss_hot), so the settle figure was lost. The step runs as its own case
  (load_step = 1), driven from pg through a 1.1 us bench delay.
- **Comparisons in ngspice control scripts.** ``<`` and ``>`` in ``let`` are
  taken as file redirections, so the bench uses ``lt`` and ``gt``.

- **The self-checking bench's pg-fall rule fired on chatter.** It counted
  cmp's low run up to the edge where pg fell, but the two synchroniser flops
  delay pg by two clocks. The rise and fall rules look for the longest run in
  the last count plus two edges.
- **Icarus 13's $isunknown on a concatenation returned 1 for known values.**
  The unknown-output checks use a reduction XOR compared with 1'bx.
- **String comparisons in the testbench failed at run time with exit 0.**
  vvp reported an operand width mismatch and matched nothing. Signal and state
  names are enums, and scripts/logic.sh fails on any VVP ERROR in the log.
- **Noise pulses 10 ns apart slipped between clock edges** and merged two short
  lows into one long enough to drop pg. Where the bench expects pg to hold it
  keeps 300 ns between pulses.

Model
-----

- **The model's operating point put the gate at -21 kV and vout at vin.**
  ea and the gate had no rail limits. Soft 1 mS clamps beyond each rail hold
  them.
- **Singular matrix at the common-gate node.** Only current sources fed x at
  the start of the operating point. Every inner node has a gmin to ground.
- **vout at 647 V in the first operating point.** The channel-length term
  (1 + lambda VSD) turned negative for VSD below zero. lambda acts on the magnitude of VSD.
- **The OTA's DC sweep took 4 minutes.** Dynamic gmin stepping failed at the
  start of every sweep. The bench takes one operating point a case after a
  short transient (19 s for all six).
- **The load record as a PWL source ran for over 10 minutes** and was stopped.
  The same two columns through ngspice's filesource take about 20 s for
  1.05 ms. The cause in the PWL source was not traced.
- **A doubled sense copy did not move the agreement row.** Drawn 1:100, it
  doubled every load-following bias; the transistors' undershoot fell to
  185 mV and the model followed (11% apart). The model bench prints the sense
  ratio it extracts, and the row sense_ratio holds it to 1:200 within 25%.
- **The doubled sense copy was not caught in CI.** At ff_hot the faulted
  circuit's loop deck had no gain at 10 Hz at one load, so the model bench
  stopped and that run gave no value, which is no catch. The fault stays in as
  a listed miss, and a halved copy (1:400, the finger width taken as the total)
  is caught at every corner (sense ratio 0.0028 to 0.0029).

Measurements
------------

- **The system test read the next plateau** at a window end, because the
  synthetic load edge sat on the plateau boundary. The test edges start 0.1 us
  after the plateau, as the bench's do.
- **The static benches spent most of their time in the operating-point
  transient.** With a 100 ns step the regulation bench took about 36 s a run,
  and its 300 mismatch runs set CI's length. A 1 us step gave the same output
  within 30 uV (ss_lowrc_cold and ff_highrc_hot crossings) in a third of the
  time, and the tt figures of regulation, load_step, loop, psrr and quiescent
  did not move (195.67 mV, 46.15 degrees, 44.77 uA).
- **CI ran 41 minutes** once the model, the flow and two model faults were in.
  The load step now comes 3 us into its run instead of 10 us, since the
  operating-point transient has settled vout (195.67 and 230.97 mV at tt and
  ss_hot either way), and the decks with the sequencer take a 20 ns largest
  step behind a 25 ns d_cosim delay instead of 5 and 6 ns, a third less CPU time
  with the same tt figures 19 ns later. The two configurations run side by side.
  That run took 35 minutes, 11 of them in the planted faults: the ota bench's
  161-point DC sweep took 4 to 5 minutes a corner with the boost fault's
  latching mirrors, and the model bench 3 minutes a corner. The sweep takes
  20 mV steps (the same boost at every corner, 70 s for two faulted corners),
  and the model bench runs the transistor load step beside its block
  simulations (90 s a corner).
- **CI passed with a failed sign-off.** .ci/run's step function echoed its time
  after the command and so returned 0 whatever the command returned; a run
  whose planted fault went uncaught exited 0. It returns the command's status.
- **PSRR interpolation off by 0.06 dB** near a zero at 7 points a decade. The
  tests use 20 points a decade, as the psrr bench does.


Planted fault
-------------

- **A boost gain of 1.4 does not show in the whole-circuit run.** With the
  cross-fed mirrors drawn for K = 1.4 the OTA bench reads a boost of 387 at tt,
  but the system bench still meets its 3% row (0.78%, tt), because the 30% dead
  zone of the difference detectors keeps the boost asleep through the soft
  start. The fault is therefore aimed at the ota_boost row.
- **The sense-copy faults ran the model bench at every corner.** The row
  sense_ratio read the model bench's figure, so each of the two planted
  sense-copy faults reran the longest bench five times under the fault, at 12.5
  to more than 25 minutes a corner, and at ff_cold it gave no value. In the CI
  run that ended on the model bench's 25-minute time-out, the spec check took
  2004 s and the faults 1862 s, 3918 s in all. The
  row now reads the sense bench, a DC sweep of the pass device alone (source-gate
  voltage 0.3 to 2.2 V in 5 mV steps, pass drain at 1.8 V, sense drain at
  1.0 V), with the same median of sense over pass current above 10 uA that the
  model bench takes. It reads 0.005387 (ff_hot) to 0.005678 (ss_hot), the model
  bench's own figures, in about 1.5 s a corner (15a3d7c). On a patched copy the
  doubled copy reads 0.010765 to 0.011362 and the halved copy 0.0027977 to
  0.0029363, outside 0.004 to 0.00625 at all five corners, in 2 s for the five
  (``signoff run --only =spec --items=sense_ratio``, 421924c). The model bench
  still extracts and prints its own ratio, which no row reads.


CI
--

CI runs ``make test`` in a clean clone: the measurement tests, then both
configurations side by side, each with ``-j $(nproc)``. Within a configuration
signoff runs every run of every row from one pool, in the order of the rows,
and the planted faults after the spec check, each fault with the cores divided
among the faults (2 of 8 for blevreg's four). After the sign-off,
scripts/run_times.py prints the wall time of each configuration and the time
of each check, bench and fault, read from report.json and the run folders. A
configuration without a report fails the step. Before building, CI prints
``make -n`` of the default target and fails if it does not build the core's
netlist and layout.

Bench times
~~~~~~~~~~~

Each bench was run alone with ``signoff sim CONFIG BENCH --corner C -j 2``,
one bench and one corner at a time, on the build machine while other jobs
shared it. The seconds are one run's, from its deck to its last file, and the
slowest corner is given where several were run. The same runs vary by up to a
factor of 2 with the machine's load (supply_ramp at tt took 65 and 35 s).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a corner
     - Corners run
     - Slowest corner
     - Seconds
     - Commit
   * - regulation
     - 2, and 60 samples at each of the five corners
     - all, and 2 samples at ss_cold
     - ss_cold, 5.5 V, sample 2
     - 9.9
     - 87c0964
   * - system
     - 1
     - all
     - ss_hot
     - 78.7
     - 87c0964
   * - load_step
     - 1
     - all
     - ss_cold
     - 27.3
     - 87c0964
   * - line_step
     - 1
     - tt, ss_cold, ff_cold
     - ss_cold
     - 84.4
     - 87c0964
   * - psrr
     - 1
     - all
     - ff_cold
     - 26.2
     - a635971
   * - quiescent
     - 1
     - tt (its only corner)
     - tt
     - 15.2
     - 87c0964
   * - powerdown
     - 1
     - all
     - ss_cold
     - 9.3
     - a635971
   * - wakeup
     - 4 (load_ma 0 and 10, with and without the step)
     - tt, ss_cold
     - ss_cold, load_ma 0, load_step 1
     - 48.0
     - 87c0964
   * - wakeup_pulse
     - 2
     - tt, ss_cold, ff_cold
     - ss_cold, load_ma 0
     - 71.3
     - 87c0964
   * - supply_ramp
     - 1
     - all
     - tt
     - 65 (a635971); 34.6 in a later run
     - a635971
   * - loop
     - 1
     - all
     - tt
     - 108.4
     - a635971
   * - buffer
     - 1
     - all
     - ff_hot
     - 53.0
     - a635971
   * - ota
     - 1
     - all
     - ff_hot
     - 27.7
     - a635971
   * - startup
     - 1
     - all
     - tt
     - 2.5
     - a635971
   * - shifters
     - 1
     - all
     - ss_cold
     - 12.6
     - a635971
   * - sense
     - 1
     - all
     - ss_hot (whole ``signoff sim``)
     - 1.5
     - 15a3d7c
   * - short
     - 1
     - tt, ss_cold, ff_hot with the staging limiter, all with the
       limiter's first cut (5c378a7)
     - ff_cold, first cut, the limit oscillating (57.0 s at ff_hot, and
       10.3 to 10.7 s with the staging limiter)
     - 135.8
     - 1c5be15 and 6b62ade (same decks), schematic
   * - overload
     - 1
     - tt, ss_cold, ff_hot, ff_cold with the staging limiter, all with
       the first cut
     - ff_cold, first cut
     - 44.4
     - 1c5be15 and 6b62ade (same decks), schematic
   * - model
     - 1
     - ss_cold alone
     - ss_cold
     - 68.4
     - 87c0964
   * - logic
     - 1
     - none (RTL)
     - 
     - 1.4
     - 87c0964
   * - flow
     - 1, on 2 cores
     - none
     - (whole ``signoff sim``)
     - 89.8
     - 87c0964
   * - blevreg_core load_step
     - 1
     - ss_cold
     - ss_cold
     - 21.1
     - 87c0964
   * - blevreg_core parasitics
     - 1
     - none
     - 
     - 0.2
     - 87c0964
   * - blevreg_core DRC, LVS, PEX
     - 
     - 
     - (check times of ``signoff run --only drawn``)
     - 15, 6 and 5
     - 87c0964

The planted faults were timed on patched copies of the tree:

.. list-table::
   :header-rows: 1

   * - Fault
     - What it reruns
     - Seconds
     - Commit
   * - boost_gain_above_one
     - ota at five corners
     - 20.6 (ss_hot), 44.7 (ff_cold), 42.8 (ff_hot) a run alone; 33 to 64 a
       run beside another sign-off run
     - 87c0964, 15a3d7c
   * - ss_rel_ignores_bok
     - logic
     - 1.4
     - 15a3d7c
   * - sense_copy_doubled, sense_copy_halved
     - sense at five corners
     - 2.0 for all five, each
     - 421924c
   * - missing_ea_via
     - ``make layout``, then LVS
     - 5.2 and 8.0
     - 87c0964

The benches pgcomp and sequencer have no row, so the sign-off does not run
them.

- **The power-down current read as a misprinted unit at one corner.** At tt,
  ss_cold and ss_hot alone the powerdown bench's 0.0005 uA looks to signoff
  like a figure printed without its unit's prefix, and the rows ipd and
  ipd_every_corner were not measured (``signoff sim`` at tt, 87c0964). Over all
  corners ff_hot's 0.022 uA hid it. The bench lists ipd_ua as printed in uA.

Time-outs
~~~~~~~~~

The spec check of that CI run took 2004 s, while the same runs in the order
that signoff takes them come to about 780 s on 8 cores at the times above.
We take CI's machine to be 2.4 times slower than these runs, so every bench's
``minutes`` is at least 7.2 times its slowest run here, faulted runs included
(10 minutes for ota against its 64 s faulted run, 12 for the model bench
against 68 s here and 160 to 210 s a corner in CI). A time-out is a failure,
so a run that hangs now stops CI within minutes instead of at the default 30.
The whole run of c431230 (below) showed two benches of the drawn core's
configuration closer than that: the parasitics bench, which now runs an
operating point for the rail holds, took 24 s against 1 minute, and its
load_step 76 s at ff_cold against 4 minutes. They now have 3 and 8 minutes.

Wall time of ``make test``
~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the first whole run we estimated about 45 minutes, by scheduling the
runs of the table on 8 cores and scaling by 2.4, the ratio of an earlier CI
spec check (2004 s, on a machine shared with a 300-sample sweep) to the same
schedule here. The whole run came in far below that, so the scaling was too
pessimistic and no bench coverage was cut. .ci/run in a fresh clone of commit
c431230 with an empty HOME, on 8 cores and alone on the machine, took:

.. list-table::
   :header-rows: 1

   * - Part
     - Seconds
   * - install, dry run and build
     - 16
   * - measurement tests
     - 14
   * - blevreg, wall (spec check 1142, faults 78)
     - 1220
   * - blevreg_core, wall, beside blevreg
     - 96
   * - .ci/run in all
     - 1251

The run of c431230 ended SIGNOFF FAIL only because two pending rows had been
met. The same run on commit 347b89c, with those rows removed, ended SIGNOFF
OPEN in 1239 s (blevreg 1219 s, blevreg_core 103 s), with the same figures.

The largest parts of the spec check were the regulation bench's mismatch
samples, the wake-up benches (20 and 10 runs), the brown-out bench and the
300-sample start bench. The slowest single runs were the loop bench at
ff_cold (145 s) and the slow brown-out at ff_hot (141 s), and no run came
within a factor of 3 of its time-out. A
machine with 2 cores should take about four times as long, about 85 minutes,
within CI's 120.
