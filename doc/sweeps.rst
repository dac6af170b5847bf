Longer sweeps
=============

These runs are too long for CI and are make targets. Each result below names
the run that made it, and misses are kept.

Mismatch, 300 samples
---------------------

``make mismatch300`` runs the regulation bench at tt with 300 fixed-seed
mismatch samples at 3.0 and 5.5 V, on the extracted core. It was run on
commit 0b36d24 (the circuits and benches of aa62c0e) and took 32 minutes on
5 cores.

.. list-table::
   :header-rows: 1

   * - vin (V)
     - Figure
     - Least
     - Greatest
     - Sigma (mV)
     - Row figure
   * - 3.0
     - vout_min
     - 1.7375
     - 1.8314
     - 18.5
     -
   * - 3.0
     - vout_max
     - 1.7417
     - 1.8548
     - 21.2
     - mean plus 3 sigma 1.8638, against at most 1.854
   * - 5.5
     - vout_min
     - 1.7354
     - 1.8286
     - 18.3
     - mean less 3 sigma 1.7336, against at least 1.746
   * - 5.5
     - vout_max
     - 1.7414
     - 1.8443
     - 18.9
     -

Both mismatch rows miss at tt with 300 samples, as they do with 30 at the
other corners (signoff/pending). The sigma of 18 to 21 mV agrees with the
30-sample runs, so the 30 samples of CI do not flatter the spread. Its source
is recorded in doc/attempts/vout_low_mismatch.md.

Mismatch, 300 samples at ss_cold
--------------------------------

``make mismatch300 CORNER=ss_cold`` ran the regulation bench with 300
fixed-seed samples at 3.0 and 5.5 V on the extracted core of commit aa41f06
(the third cut). It took 20 minutes on 8 cores. Sample 170 at 5.5 V had not
finished after 10 minutes, against about 25 s for the others, and its ngspice
was stopped by hand, so signoff printed no figure for the two mismatch rows.
The table gives the other 599 samples, read from each run's log.

.. list-table::
   :header-rows: 1

   * - vin (V)
     - Figure
     - Least
     - Greatest
     - Sigma (mV)
     - Row figure
   * - 3.0
     - vout_min
     - 1.7398
     - 1.8181
     - 13.5
     - mean less 3 sigma 1.7402, against at least 1.746
   * - 3.0
     - vout_max
     - 1.7624
     - 1.8406
     - 13.0
     - mean plus 3 sigma 1.8379
   * - 5.5
     - vout_min
     - 1.7439
     - 1.8230
     - 13.0
     - mean less 3 sigma 1.7482
   * - 5.5
     - vout_max
     - 1.7598
     - 1.8382
     - 12.5
     - mean plus 3 sigma 1.8339

The low side misses at 3.0 V with 300 samples as it does with 30 (1.7402
against 1.7413 V in the sign-off run's 30). The sigma of 12.5 to 13.5 mV
agrees with the 30-sample runs.

In 15 of the 299 samples at 5.5 V the state check read 0 while vout
regulated. A rerun of sample 118 with the check's parts printed shows bok at
0 V with both shifters high and the soft start released, so the bias-good
flag stays low although the bias runs. In the whole regulator the sequencer
would then never raise ss_rel. The cause was a start-up race lost at 5.5 V
(design notes, Bias start-up and bias good, fourth cut), and the row
bias_start_mismatch now runs the bias block's start bench with 300 samples at
ss_cold and ff_cold, 5.5 V, in CI. After the fix, 100 samples of the
regulation bench at ss_cold, 5.5 V, run by hand on the extracted core of
commit fb3bb8f, all read 1 (about 15 s a sample). The full sweep was not
rerun.

Mismatch, 300 samples at ss_cold, fourth cut
--------------------------------------------

CI's run of commit c431230 met both mismatch rows with their 30 samples
(1.751 V at ss_cold, 3.0 V, and 1.8448 V at ff_hot, 5.5 V), where the third
cut had read 1.7413 and 1.8551 V. ``make mismatch300 CORNER=ss_cold`` on
commit 76c45be, whose circuits and layout are those of c431230, took
14 minutes on 7 cores and shows that the spread did not change:

.. list-table::
   :header-rows: 1

   * - vin (V)
     - Mean less 3 sigma of vout_min (V)
     - Mean plus 3 sigma of vout_max (V)
     - Sigma of vout_min (mV)
   * - 3.0
     - 1.7403
     - 1.8375
     - 13.4
   * - 5.5
     - 1.7472
     - 1.8335
     - 13.1

The low side still misses at 3.0 V with 300 samples (1.7403 against at least
1.746 V, 1.7402 on the third cut), so the 30-sample pass comes from that
run's draws: with 300 samples the fourth cut reads what the third cut read.
vout_low_mismatch has since missed again with 30 samples
(1.7453 V at ss_cold, 3.0 V, CI run of 02ab322) and stands in signoff/pending.
The state check read 1 in all 600 samples, where
15 of 299 failed at 5.5 V on the third cut.

Wake-up, 300 samples at ss_cold, 5.5 V
--------------------------------------

``make wakeup300`` runs the whole macro's wake-up bench (the sequencer from
its RTL, the drawn core from its extraction) with 300 fixed-seed mismatch
samples at ss_cold and 5.5 V with no load, through its own configuration
(signoff/sweeps/wakeup300.toml, one row on pg_us at 20 us). It was run on
commit 110d628, whose circuits, layout and wake-up bench are those of the
fourth cut as committed, with 4 cores in 68 minutes.

pg rose within 20 us in every one of the 300 samples, so no sample failed to
start. The third cut's bias failed to raise bok in 15 of 300 samples of a
similar enable at this corner.

.. list-table::
   :header-rows: 1

   * - Figure, 300 samples
     - Lowest
     - Highest
     - Sigma
   * - pg_us (us)
     - 12.131
     - 14.883 (sample 103)
     - 0.461
   * - settle_us (us)
     - 12.98
     - 15.024
     - 0.334
   * - vout_peak (V)
     - 1.7581
     - 1.8375
     - 0.0132

Long load record
----------------

``make record`` runs the model bench at tt with a 10 ms load record in place
of CI's 1.05 ms, from the same seed. It was run on commit e446e32's model and
bench (the record length set by BLEVREG_RECORD_S).

.. list-table::
   :header-rows: 1

   * - Record
     - rms (mV)
     - Peak to peak (mV)
     - 99.9th percentile (mV)
   * - 1.05 ms (model bench at tt, the same commit)
     - 19.47
     - 286.3
     - 119.3
   * - 10 ms (make record)
     - 19.53
     - 319.9
     - 120.1

The rms and the 99.9th percentile hold within 1% from 1 to 10 ms, so the
short record of CI stands for the longer one. The peak to peak grows with
the record, as the tail of any random record does. All three miss their
stretch rows (18, 108 and 54 mV): a 10 mA, 10 ns clock pulse on 1 nF moves
vout by 100 mV before the loop can act, and only more capacitance or a
faster first response would shrink that.
