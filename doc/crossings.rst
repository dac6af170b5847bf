Crossings of the ranges
=======================

The five corners of the specification pair slow transistors with high resistors
and capacitors at 3.0 V, and fast ones with low at 5.5 V. We ran the shortest
bench of each block once more at the four crossings those pairings leave out.
These runs were made on the circuits of commit cb83c24, before the third and
fourth cuts and the current limiter, and have not been repeated on the current
circuits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - R and C
     - vin (V)
     - vaon (V)
     - Temperature (C)
   * - ss_lowrc_cold
     - ss
     - low
     - 3.0
     - 1.6
     - -25
   * - ff_highrc_hot
     - ff
     - high
     - 5.5
     - 1.95
     - 85
   * - ss_5v5_cold
     - ss
     - typical
     - 5.5
     - 1.95
     - -25
   * - ff_3v0_hot
     - ff
     - typical
     - 3.0
     - 1.6
     - 85

The configuration is signoff/crossings/crossings.toml, run by ``make crossings``
(``signoff sim`` of the regulation, load_step, loop, buffer, ota, startup,
shifters and pgcomp benches) on commit cf81215, whose circuits are those of
cb83c24. It judges no rows, so the table below sets each figure beside its
row and limit, and bold figures missed it. The whole-regulator benches simulate
the extracted core.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_lowrc_cold
     - ff_highrc_hot
     - ss_5v5_cold
     - ff_3v0_hot
   * - regulation.vout_min (vout_low, at least 1.746 V)
     - 1.7846
     - 1.7921
     - 1.7854
     - 1.7976
   * - regulation.vout_max (vout_high, at most 1.854 V)
     - 1.7952
     - 1.8101
     - 1.7931
     - 1.8035
   * - load_step.undershoot_mv (undershoot, at most 200)
     - 159.5
     - **214.2**
     - 150.5
     - **232.4**
   * - loop.phase_margin_deg (loop_phase_margin, at least 45)
     - **40.7** (no load)
     - 49.9
     - 46.3
     - 50.5
   * - ota.boost (ota_boost, 5 to 20)
     - 12.98
     - 13.69
     - 13.93
     - 12.98
   * - startup.settle_us (bias_startup, at most 2 us)
     - 0.45
     - 0.22
     - 0.20 (see below)
     - 0.47
   * - buffer.det_rest_ua (detector_rest, at most 2 uA)
     - 1.73
     - **2.80**
     - **2.68**
     - 1.58
   * - buffer.restore_us (detector_restore, at most 2 us)
     - 0.86
     - 1.46
     - 0.71
     - **2.02**
   * - shifters, worst of the four crossing delays (at most 50 ns)
     - 4.5
     - 4.1
     - 4.3
     - 4.1
   * - pgcomp.delay_ns (no row)
     - 59.9
     - 81.8
     - 82.4
     - 65.3
   * - pgcomp.trip_up_mv and trip_down_mv (no row)
     - 6.4, -8.1
     - 8.2, -9.7
     - 5.9, -8.4
     - 9.2, -9.9

On those circuits every block worked at every crossing: the regulator
regulated, the bias started, the shifters switched and the comparator tripped
within 10 mV. The misses were:

- The undershoot missed at the two fast crossings, as it then did at ff_hot on
  the extracted core.
- The loop margin at no load fell to 40.7 degrees at ss_lowrc_cold. Low
  capacitors shrink Cc and the ea capacitor together, and the main loop's zero
  then sits closer to the local crossover. This is the no-load side of the
  trade recorded in doc/attempts/loop_phase_margin.md.
- The dip detector's rest current and restore time missed at three crossings.
  Both rows also miss at the five corners and stand in signoff/pending with
  their reasons.

The bias start-up first read 3.995 us at ss_5v5_cold, as it had at ff_cold.
The bias itself had settled by 1.2 us. The trapezoidal rule rang in the load
diode's current until the next breakpoint of the deck, and the bench took the
last 95% crossing from that ringing. With Gear integration in the startup bench
the same case reads 0.20 us (one run of the crossing's deck), and
``signoff sim signoff/blevreg.toml startup --corner tt,ff_cold`` then read
0.42 us at tt and 0.16 us at ff_cold, so the locked row bias_startup is met.
