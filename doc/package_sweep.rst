Package sweep
=============

The macro sits in a package, and every RF and transient bench carries it
(spice/package.spice). VDD comes from a decoupled board supply through one
bond, and VSS and VSS_IN, the input loop's own ground, go down to the board
through bonds of their own. Each bond is an inductor and 0.1 ohm in series.
The integrator sets the lengths and the number of parallel bonds, so we
sweep each inductance to see how far it can move before a row is lost.

.. list-table::
   :header-rows: 1

   * - Bond
     - Parameter
     - Default
     - Between
   * - VDD
     - ``lvdd``
     - 1 nH
     - the board supply and the VDD pin
   * - VSS
     - ``lvss``
     - 0.3 nH
     - the VSS pin and board ground
   * - VSS_IN
     - ``lvssin``
     - 0.5 nH
     - the VSS_IN pin and board ground

Running it
----------

``make package-sweep`` runs the sp and noise benches at the five corners for
each bond alone at 0, 0.25, 0.5, 1, 1.5 and 2 nH, with the other two at their
defaults, and then for all three at 1.5 times their defaults (1.5, 0.45 and
0.75 nH). That makes 19 settings and 190 runs. Each setting is one run of
``signoff sim signoff/nahla.toml sp noise --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--at lvss=0.25n`` with its own folder (here ``build/package_sweep/lvss_0.25n``),
and its corners run in parallel on ``JOBS`` cores, 6 by default. A bond of
0 nH is kept as 1 fH in the package model.

benches/package_sweep.py takes each row's worst figure over the corners
from the run's values.csv, checks it against signoff's own table.md, and
writes ``build/package_sweep/table.rst``. For each setting, the table gives
the worst S21, S11, S22, mu and NF with their corners, the rows that signoff
found missed, and the design targets that are missed (S11 at most -12 dB,
mu at least 1.1). Below the table, it lists for each bond the steps at which
every row holds at every corner. It exits non-zero when a run left a figure
out, so a crashed run never reads as a pass. Other steps can be given on the
command line, for example ``make package-sweep PACKAGE_NH="0 0.1 0.2"``.

Results
-------

The table below is the output of ``make package-sweep JOBS=2`` on commit
15cccb9, which took 8 minutes. Its figures are from the design of that
commit: the drawn core from before the package redesign, with L_OUT at
4 nH and not yet tuned. The match misses at the default bonds, so no step
of any bond holds every row. The sweep will be run again on the final
design, and this table replaced.

=================================  ============  =============  =============  =============  ===========  =====================  ==============
Setting                            S21 (dB)      S11 (dB)       S22 (dB)       mu             NF (dB)      Rows missed            Targets missed
=================================  ============  =============  =============  =============  ===========  =====================  ==============
lvdd=0n                            14.97 ff_hot  -7.49 ff_cold  -6.54 ss_hot   1.19 ss_hot    4.23 ss_hot  s11, s22               s11
lvdd=0.25n                         14.94 ss_hot  -5.12 ff_cold  -4.77 ss_cold  1.06 ss_cold   4.21 ss_hot  s11, s22               s11, mu
lvdd=0.5n                          14.64 ss_hot  -4.47 ff_cold  -4.15 ss_cold  0.77 ss_cold   4.21 ss_hot  s11, s22, mu           s11, mu
lvdd=1n                            14.36 ss_hot  -4.02 ff_cold  -3.74 ss_cold  0.58 ss_cold   4.21 ss_hot  s11, s22, mu           s11, mu
lvdd=1.5n                          14.23 ss_hot  -3.85 ff_cold  -3.58 ss_cold  0.51 ss_cold   4.21 ss_hot  s11, s22, mu           s11, mu
lvdd=2n                            14.15 ss_hot  -3.76 ff_cold  -3.50 ss_cold  0.47 ss_cold   4.21 ss_hot  s11, s22, mu           s11, mu
lvss=0n                            14.97 ff_hot  -7.16 ff_cold  -6.74 ss_hot   1.19 ss_hot    4.23 ss_hot  s11, s22               s11
lvss=0.25n                         14.56 ss_hot  -4.34 ff_cold  -4.08 ss_cold  0.72 ss_cold   4.21 ss_hot  s11, s22, mu           s11, mu
lvss=0.5n                          13.62 ss_hot  -3.18 ff_cold  -2.88 ss_cold  0.24 ss_cold   4.20 ss_hot  s11, s22, mu           s11, mu
lvss=1n                            12.21 ss_hot  -2.49 ff_cold  -1.69 ff_cold  -0.09 ff_cold  4.24 ff_hot  s11, s22, mu           s11, mu
lvss=1.5n                          11.30 ss_hot  -2.40 ff_cold  -1.07 ff_cold  -0.22 ff_cold  4.28 ff_hot  s11, s22, mu           s11, mu
lvss=2n                            10.67 ss_hot  -2.43 ff_cold  -0.80 ff_cold  -0.28 ff_cold  4.31 ff_hot  s21, s11, s22, mu      s11, mu
lvssin=0n                          16.35 ss_hot  -8.07 ff_cold  -2.19 ss_cold  0.68 ss_cold   4.33 ss_hot  s11, s22, mu           s11, mu
lvssin=0.25n                       15.42 ss_hot  -5.33 ff_cold  -2.98 ss_cold  0.61 ss_cold   4.22 ss_hot  s11, s22, mu           s11, mu
lvssin=0.5n                        14.36 ss_hot  -4.02 ff_cold  -3.74 ss_cold  0.58 ss_cold   4.21 ss_hot  s11, s22, mu           s11, mu
lvssin=1n                          12.16 ss_hot  -2.92 ff_cold  -4.95 ss_cold  0.63 ss_cold   4.61 ff_hot  s11, s22, mu           s11, mu
lvssin=1.5n                        9.81 ff_hot   -2.49 ff_cold  -5.77 ss_cold  0.76 ss_cold   5.36 ff_hot  s21, s11, s22, mu, nf  s11, mu
lvssin=2n                          7.70 ff_hot   -2.29 ff_cold  -6.31 ss_cold  0.91 ss_cold   6.37 ff_hot  s21, s11, s22, mu, nf  s11, mu
lvdd=1.5n lvss=0.45n lvssin=0.75n  12.36 ss_hot  -2.75 ff_cold  -3.59 ss_cold  0.23 ss_cold   4.39 ff_hot  s11, s22, mu           s11, mu
=================================  ============  =============  =============  =============  ===========  =====================  ==============

Limits: S21 at least 11 dB, S11 at most -10 dB, S22 at most -10 dB, mu at least 1, NF at most 5 dB. Targets: S11 at most -12 dB, mu at least 1.1.

No step of lvdd (0, 0.25, 0.5, 1, 1.5, 2 nH) holds every row.
No step of lvss (0, 0.25, 0.5, 1, 1.5, 2 nH) holds every row.
No step of lvssin (0, 0.25, 0.5, 1, 1.5, 2 nH) holds every row.

The rows lvdd=1n and lvssin=0.5n are both the default package and agree,
as they must. On this design, VDD and VSS bonds shorter than their defaults
bring mu back above 1 (1.19 with either at 0 nH), while S11 and S22 still
miss. A longer VSS bond does the most harm, and from 1 nH up mu falls below
zero at ff_cold. The VSS_IN bond adds to L_S in the input loop, so a longer
one takes S21 below 11 dB and NF above 5 dB from 1.5 nH, both at ff_hot.
