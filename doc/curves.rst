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

The run of commit fba61bb (``make nf-sweep JOBS=2``, 38 s in all) gave the
figures below. At 2.44 GHz they equal the noise bench's sign-off figures
(3.39 dB at tt, 4.34 dB at ss_hot). The gain column is S21, which is twice
the gain from the source EMF that the table holds (6.02 dB more).

.. list-table::
   :header-rows: 1

   * - Corner
     - NF at 2.40 GHz (dB)
     - NF at 2.44 GHz (dB)
     - NF at 2.48 GHz (dB)
     - Least NF (dB, at GHz)
     - NF at 2.0 and 2.9 GHz (dB)
     - S21 at 2.44 GHz (dB)
   * - tt
     - 3.40
     - 3.39
     - 3.40
     - 3.39 at 2.43
     - 4.59, 4.34
     - 18.87
   * - ss_hot
     - 4.29
     - 4.34
     - 4.41
     - 4.26 at 2.33
     - 5.19, 6.00
     - 17.97
   * - ss_cold
     - 2.74
     - 2.77
     - 2.81
     - 2.73 at 2.35
     - 3.44, 3.87
     - 19.63
   * - ff_cold
     - 2.43
     - 2.39
     - 2.36
     - 2.33 at 2.56
     - 3.66, 2.66
     - 19.44
   * - ff_hot
     - 4.07
     - 4.01
     - 3.98
     - 3.97 at 2.53
     - 5.78, 4.65
     - 16.85

Across the band (2.40 to 2.48 GHz) the noise figure moves by at most
0.12 dB (ss_hot). The specification sets the noise figure at 2.44 GHz only.
Outside the band it is above 5 dB at ss_hot from 2.00 to 2.03 GHz and from
2.68 to 2.90 GHz, and at ff_hot from 2.00 to 2.12 GHz.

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

The run of commit fba61bb (``make det-sweep JOBS=2``) took 21.4 minutes,
between 92 and 294 s of CPU time a level, the higher levels being the
slowest. All figures are at tt.

.. list-table::
   :header-rows: 1

   * - RF input (dBm)
     - ATEST (mV)
     - Still settling (mV per 150 ns)
     - RFOUT (dBm)
   * - -40
     - 373.5
     - 1.7
     - -21.4
   * - -36
     - 383.0
     - 1.7
     - -17.5
   * - -32
     - 403.6
     - 1.8
     - -13.8
   * - -30
     - 420.1
     - 1.8
     - -12.2
   * - -28
     - 441.3
     - 1.9
     - -10.6
   * - -24
     - 498.3
     - 2.1
     - -8.0
   * - -20
     - 566.3
     - 2.4
     - -6.2
   * - -16
     - 646.5
     - 2.6
     - -4.9
   * - -12
     - 765.9
     - 3.1
     - -3.2
   * - -10
     - 831.5
     - 3.1
     - -2.3

build/curves/det_sweep.csv holds every level. At -30 dBm ATEST equals the
det bench's low level at tt (420.09 mV). At -20 dBm it reads 566.3 mV
against the det bench's 568.0 mV, which is taken 1.2 us after a step from
-30 dBm, so a level read from power-up is about 2 mV short of its final
value, in line with the settling column. The rise from -30 to -20 dBm is
146.3 mV here against 147.9 mV in the det bench.

From -40 to -36 dBm ATEST moves by 9.4 mV in all, because the detector is
still close to its quiescent level. Between -30 and -20 dBm, the range of
the tester procedure, it rises by about 15 mV per dB. Note that RFOUT
compresses over the same range: the gain from the swing falls from 18.6 dB
at -40 dBm to 17.4 dB at -28 dBm and 13.8 dB at -20 dBm, so the input
1 dB compression point lies near -29 dBm. This is measured in detector
mode from the peak-to-peak swing, not the fundamental alone.

.. image:: detector.png

Rerun on the final core
-----------------------

Both targets were run again on commit ba8dce8 (``make nf-sweep JOBS=8`` and
``make det-sweep JOBS=8`` in the fresh clone of its CI run), whose core has
its left VSS strap on metal5 (doc/failures/18-magic-drc-crash.rst). The noise
figure and gain tables agree with those above to 0.0001 dB at every point,
and ATEST to 0.06 mV at every level; the det sweep took 2331 s of CPU time
over its 16 runs. doc/nf.png and doc/detector.png are drawn from these
reruns.
