Datasheet curves
================

Two curves of the datasheet come from sweeps outside CI: the noise figure
over frequency at the five corners, and ATEST in detector mode against the
RF input power. Both run on the extracted core, with the pad, the coils and
the rail clamp's schematic around it, through signoff/curves.toml. That
configuration lists the same cells as signoff/nahla.toml and the
specification's five corners (a test in rf/tests checks that the corners
match nahla.limits.toml). It holds no rows, so nothing in it is judged.

Each target leaves the run folders of ``signoff sim`` and a CSV table under
build/curves, and doc/plots.py draws the table into doc/.

.. list-table::
   :header-rows: 1

   * - Target
     - Bench
     - Run folder
     - Table
     - Plot
   * - ``make nf-sweep``
     - benches/nf_sweep.sp, post rf.nf_curve
     - build/curves/nf
     - build/curves/nf_sweep.csv
     - doc/nf.png
   * - ``make det-sweep``
     - benches/det_sweep.sp, one run for each level
     - build/curves/det
     - build/curves/det_sweep.csv
     - doc/detector.png

``JOBS`` sets how many runs go at once (``make nf-sweep JOBS=2``).

Noise figure
------------

benches/nf_sweep.sp is the noise bench with its .ac and .noise analyses
stretched from 2.0 to 2.9 GHz in 10 MHz steps (91 points), so that
2.44 GHz stays on the grid. The source and load are noiseless, and
rf.nf_curve adds the source's 4kT0R at 290 K at each frequency, as
rf.nf_figures does at 2.44 GHz. It writes ``nf_curve.csv`` into each run
folder and prints the figure at 2.44 GHz and the curve's extremes. The
.noise analysis keeps no per-device vectors here, so the contributors are
only listed by the noise bench.

The run of commit b58e416, the band-tuned design (``make nf-sweep JOBS=2``),
gave the figures below. At 2.44 GHz they equal the noise bench's figures on
the same design. The gain column is S21, which is twice the gain from the
source EMF that the table holds (6.02 dB more).

.. list-table::
   :header-rows: 1

   * - Corner
     - NF at 2.40 GHz (dB)
     - NF at 2.44 GHz (dB)
     - NF at 2.48 GHz (dB)
     - Least NF (dB, at GHz)
     - NF at 2.0 and 2.9 GHz (dB)
     - S21 at 2.44 GHz (dB)
     - Most S21 (dB, at GHz)
   * - tt
     - 3.50
     - 3.53
     - 3.57
     - 3.50 at 2.37
     - 4.45, 4.87
     - 14.20
     - 14.25 at 2.40
   * - ss_hot
     - 4.44
     - 4.53
     - 4.64
     - 4.32 at 2.28
     - 5.06, 6.64
     - 14.19
     - 14.92 at 2.33
   * - ss_cold
     - 2.89
     - 2.95
     - 3.02
     - 2.82 at 2.29
     - 3.36, 4.44
     - 15.43
     - 16.01 at 2.34
   * - ff_cold
     - 2.51
     - 2.49
     - 2.48
     - 2.48 at 2.49
     - 3.58, 3.02
     - 13.67
     - 13.85 at 2.52
   * - ff_hot
     - 4.16
     - 4.14
     - 4.14
     - 4.14 at 2.46
     - 5.68, 5.15
     - 11.53
     - 11.58 at 2.48

Across the band (2.40 to 2.48 GHz) the noise figure moves by at most
0.20 dB (ss_hot), and the row nf_band holds its worst point. Stage 1's tank
is now centred on the band at tt, so the gain peaks between 2.33 GHz (the slow
corners, whose capacitors are high) and 2.52 GHz (ff_cold), and the noise
figure's minimum moves with it. Outside the band the figure passes 5 dB at
ss_hot below 2.01 GHz and above 2.58 GHz.

.. image:: nf.png

Detector transfer curve
-----------------------

benches/det_sweep.sp is the first half of the det bench: the controller in
d_cosim loads the detector word (0001), a 2.44 GHz tone at one level is on
from the start, RFOUT drives 50 ohm and ATEST the tester's 1 Mohm and 10 pF.
ATEST is averaged over 1.2 to 1.35 us, the window in which the det bench
takes its -30 dBm level. The level comes from ``--at pin_dbm=...``, one run
for each of the 16 levels from -40 to -10 dBm in 2 dB steps. Each run also
prints:

- ``settle_mv``, the change of ATEST from the 150 ns before the window to
  the window, which tells how far ATEST still had to go,
- ``rfout_dbm``, the power into the 50 ohm load from RFOUT's peak-to-peak
  swing over the last 100 ns, harmonics included,
- ``mode_errors``, the mode lines checked as in the det bench.

benches/curves.py refuses a run that printed no figure, a figure that is not
finite, or a wrong mode line.

The run of commit b58e416, the band-tuned design (``make det-sweep JOBS=2``),
gave the figures below, all at tt.

.. list-table::
   :header-rows: 1

   * - RF input (dBm)
     - ATEST (mV)
     - Still settling (mV per 150 ns)
     - RFOUT (dBm)
   * - -40
     - 385.2
     - 1.7
     - -25.8
   * - -36
     - 389.1
     - 1.7
     - -21.8
   * - -32
     - 398.6
     - 1.8
     - -17.8
   * - -30
     - 407.7
     - 1.8
     - -15.8
   * - -28
     - 421.8
     - 1.8
     - -13.8
   * - -24
     - 475.7
     - 2.0
     - -9.9
   * - -20
     - 588.6
     - 2.4
     - -6.1
   * - -16
     - 777.0
     - 3.0
     - -2.5
   * - -12
     - 981.9
     - 3.3
     - 0.0
   * - -10
     - 1054.3
     - 3.4
     - 0.7

build/curves/det_sweep.csv holds every level. The rise from -30 to
-20 dBm is 180.9 mV here, read from power-up at each level. Between -30
and -20 dBm it grows by about 18 mV per dB. RFOUT follows the input with a
gain of 14.2 dB up to -26 dBm, 13.95 dB at -20 dBm and 12.9 dB at -14 dBm,
so the peak-to-peak swing, harmonics included, falls 1 dB below the
small-signal gain near -15 dBm, which is not the input 1 dB compression
point of the fundamental.

.. image:: detector.png

Earlier designs
---------------

The same targets ran on the first drawn core (commits fba61bb and ba8dce8),
before the package redesign: the noise figure was 3.39 dB at tt and
4.34 dB at ss_hot at 2.44 GHz with S21 of 18.9 dB, and the detector rose
by 146.3 mV from -30 to -20 dBm. On the package design with stage 1 detuned
to 2.0 GHz (commit 321ab95) the noise figure was 3.44 dB at tt and 4.56 dB
at ss_hot, S21 peaked at 19.2 to 21.3 dB near 2.0 GHz, and the detector
rose by 139.8 mV, with RFOUT's peak-to-peak swing, harmonics included,
1 dB below its small-signal gain near -15 dBm, as above. Those tables are in
the history of this file.
