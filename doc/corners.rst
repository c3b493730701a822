Crossings and detector mismatch
===============================

The CI sign-off runs the five locked corners, where the passives follow the
transistors (high resistance and capacitance at ss, low at ff). Two sweeps
outside CI check what lies between them: ``make crossings`` and ``make
mismatch``. The first section gives them on the design as it stands, the
band-tuned design of commit b58e416 (extracted core, package in every
bench). The sections after it are the runs on earlier designs, kept for
their history: the package design of commit 321ab95, the schematic of
commit 5f1ee9e, then the first drawn core.

The band-tuned design
---------------------

``make crossings JOBS=4`` (signoff/crossings.toml, slow transistors with
fast passives and fast transistors with slow passives, each at 1.7 V and
both ends of the temperature range) ended SIGNOFF PASS on commit b58e416,
every row met at every crossing, in 3.3 minutes:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, fast RC, -40 C
     - ss, fast RC, 85 C
     - ff, slow RC, -40 C
     - ff, slow RC, 85 C
   * - S21 (dB)
     - at least 11
     - 13.86
     - 12.74
     - 15.25
     - 12.57
   * - NF (dB)
     - at most 5.0
     - 2.94
     - 4.52
     - 2.48
     - 4.17
   * - S11, worst in band (dB)
     - at most -10
     - -13.88
     - -14.56
     - -17.93
     - -14.92
   * - S22, worst in band (dB)
     - at most -10
     - -11.87
     - -12.56
     - -14.70
     - -12.64
   * - mu, least
     - above 1
     - 1.211
     - 1.196
     - 1.198
     - 1.194
   * - Detector rise, -30 to -20 dBm (mV)
     - at least 15
     - 155.0
     - 93.5
     - 320.3
     - 142.3
   * - Detector block rise, -15 to -5 dBm at RFOUT (mV)
     - at least 15
     - 235.8
     - 173.7
     - 356.5
     - 253.5
   * - fT of the detector device, and of its bias twin (GHz)
     - at least 7.32
     - 11.1, 11.3
     - 10.0, 9.5
     - 13.2, 11.6
     - 12.0, 9.5
   * - Mux, largest ATEST error (mV)
     - at most 5
     - 1.24
     - 0.81
     - 0.52
     - 0.59
   * - Rail clamp leakage (uA)
     - at most 5
     - 0.00005
     - 0.0056
     - 0.0023
     - 0.0067

The least S21 at a crossing, 12.57 dB with fast transistors, slow passives
and 85 C, is above the 11.53 dB of the locked ff_hot corner: slow passives
raise the poly loads and so the gain, and the crossings' supply of 1.7 V
costs less than that. The crossings configuration holds no rows over the
band.

``make mismatch JOBS=4`` on the same commit ran the det bench over the ten
fixed-seed mismatch samples at ss_hot and at ff_hot, in 11.2 minutes. The
worst rise was 80.9 mV (ff_hot, sample 2) against 15 mV, and the best
192.9 mV (ss_hot); without mismatch the two corners read 163.9 and
95.1 mV. ATEST at -30 dBm spread from 277 to 534 mV over those twenty
samples, and at -20 dBm from 403 to 661 mV.

The package design of commit 321ab95
------------------------------------

``make crossings JOBS=4`` ended SIGNOFF PASS on commit 321ab95, every row
met at every crossing, with S21 at least 11.56 dB (fast transistors, slow
passives, 85 C), NF at most 4.25 dB, S11 at most -12.53 dB, S22 at most
-13.05 dB, mu at least 1.229 and a detector rise of at least 74.7 mV. The
full table is in the history of this file.

``make mismatch JOBS=4`` on commit 321ab95 ran the det bench over the ten
fixed-seed mismatch samples at ss_hot and at ff_hot. The worst rise was
86.0 mV (ss_hot, sample 7) against 15 mV, and the best 110.0 mV (ff_hot,
sample 5); without mismatch the two corners read 97.8 and 104.7 mV. ATEST
at -30 dBm spread from 329 to 530 mV over those twenty samples, and at
-20 dBm from 421 to 629 mV.

Earlier designs
---------------

Crossings on the schematic of 5f1ee9e
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` runs signoff/crossings.toml, in which slow transistors
meet fast passives and fast transistors meet slow passives, each at the low
supply of 1.7 V and at both ends of the temperature range. It runs the sp,
noise and det benches and the block benches of the detector, the mux and the
rail clamp, and restates the specification's rows with the blocks' own
budgets beside them. The run (``make crossings JOBS=3``) ended SIGNOFF PASS,
with every row met at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, fast RC, -40 C
     - ss, fast RC, 85 C
     - ff, slow RC, -40 C
     - ff, slow RC, 85 C
   * - S21 (dB)
     - at least 11
     - 19.56
     - 17.92
     - 20.25
     - 17.67
   * - NF (dB)
     - at most 5.0
     - 2.83
     - 4.34
     - 2.40
     - 3.89
   * - S11, worst in band (dB)
     - at most -10
     - -12.88
     - -13.56
     - -13.92
     - -12.16
   * - S22, worst in band (dB)
     - at most -10
     - -13.46
     - -13.82
     - -16.22
     - -15.04
   * - mu, least
     - above 1
     - 1.275
     - 1.261
     - 1.200
     - 1.190
   * - Detector rise, -30 to -20 dBm (mV)
     - at least 15
     - 119.9
     - 86.4
     - 322.9
     - 206.3
   * - Detector block rise, -15 to -5 dBm at RFOUT (mV)
     - at least 15
     - 236.9
     - 174.6
     - 357.6
     - 254.2
   * - fT of the detector device, and of its bias twin (GHz)
     - at least 7.32
     - 11.1, 11.3
     - 10.0, 9.5
     - 13.2, 11.6
     - 12.0, 9.5
   * - Mux, largest ATEST error (mV)
     - at most 5
     - 1.24
     - 0.81
     - 0.52
     - 0.59
   * - Mux settling to 1 mV (ns)
     - at most 1000
     - 294
     - 296
     - 292
     - 294
   * - Rail clamp current, steady supply (uA)
     - at most 5
     - 0.00005
     - 0.0056
     - 0.0023
     - 0.0067

The fT figures are printed by the det_block bench of that run; the
crossings configuration holds no row on them. The detector rise varies far
more across the crossings than across the locked corners. It scales with
the load R2 and with the square of the level at RFOUT, so slow resistors
with cold, fast transistors give the most (S21 is 20.25 dB there) and fast
resistors with hot, slow transistors the least. The smallest rise, 86.4 mV,
is still more than five times the limit.

Detector mismatch at the hot corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The det_delta_mismatch row runs ten fixed-seed samples at tt in CI. ``make
mismatch`` runs the same ten seeds at ss_hot and ff_hot (``signoff sim
signoff/nahla.toml det --corner ss_hot,ff_hot --samples 10``), where the
conversion gain is lowest. The design target is 20 mV at ss_hot on the worst
sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal rise (mV)
     - Worst sample (mV)
     - Best sample (mV)
     - Sigma (mV)
   * - ss_hot
     - 161.0
     - 136.1
     - 170.6
     - 12.7
   * - ff_hot
     - 140.0
     - 121.2
     - 149.9
     - 10.7

Every sample holds the row with a wide margin. ATEST itself moves far more
than the rise: at -30 dBm it spans 279 to 593 mV over the ss_hot samples,
because the offset between the square-law device and its bias twin sets the
standing current into R2. The datasheet's tester windows on the absolute
level are set from this spread.

Detector mismatch on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mismatch JOBS=3`` on commit c90a00d, whose core and coils are those
of the CI runs named in the README, ran the same ten seeds at ss_hot and
ff_hot on the extraction. The row holds at every sample; the worst is
105.8 mV (ff_hot, sample 4).

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal rise (mV)
     - Worst sample (mV)
     - Best sample (mV)
     - Sigma of the samples (mV)
   * - ss_hot
     - 126.9
     - 114.9
     - 140.2
     - 7.8
   * - ff_hot
     - 116.5
     - 105.8
     - 125.0
     - 6.3

ATEST at -30 dBm spans 330 to 594 mV over the ss_hot samples and 371 to
636 mV over the ff_hot samples.

Crossings on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings JOBS=6`` in the fresh clone of the CI run of ba8dce8 (the
final core, with the coils retuned on the extraction) ended SIGNOFF PASS.
The block rows (the detector block, the mux and the clamp) still simulate
their schematics and read as above; the rows on the whole circuit read:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, fast RC, -40 C
     - ss, fast RC, 85 C
     - ff, slow RC, -40 C
     - ff, slow RC, 85 C
   * - S21 (dB)
     - at least 11
     - 18.74
     - 16.79
     - 19.37
     - 16.48
   * - NF (dB)
     - at most 5.0
     - 2.85
     - 4.48
     - 2.33
     - 3.94
   * - S11, worst in band (dB)
     - at most -10
     - -15.26
     - -15.56
     - -15.42
     - -14.22
   * - S22, worst in band (dB)
     - at most -10
     - -15.85
     - -16.29
     - -15.79
     - -15.00
   * - mu, least
     - above 1
     - 1.275
     - 1.261
     - 1.200
     - 1.190
   * - Detector rise, -30 to -20 dBm (mV)
     - at least 15
     - 102.3
     - 69.1
     - 292.4
     - 166.4

The noise figure at slow transistors with fast passives and 85 C, 4.48 dB,
is the highest of any corner or crossing, 0.52 dB under the limit. The
smallest detector rise, 69.1 mV, is still more than four times the limit.
