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
