Package sweep
=============

The macro sits in a package, and every RF and transient bench carries it
(spice/package.spice). VDD comes from a decoupled board supply through one
bond, and VSS and VSS_IN, the input loop's own ground, go down to the
paddle through bonds of their own. The two down-bonds run side by side, so
they are coupled, and the paddle reaches board ground through its vias.
Each bond is an inductor and 0.1 ohm in series. The integrator sets the
lengths and the number of parallel bonds, so we sweep each parameter over
the window an integrator can hold and see which rows it costs.

.. list-table::
   :header-rows: 1

   * - Part
     - Parameter
     - Default
     - Swept
     - Between
   * - VDD bond
     - ``lvdd``
     - 1 nH
     - 0, 0.25, 0.5, 1, 1.5 and 2 nH
     - the board supply and the VDD pin
   * - VSS bond
     - ``lvss``
     - 0.3 nH
     - 0.2 to 0.6 nH in 0.1 nH steps
     - the VSS pin and the paddle
   * - VSS_IN bond
     - ``lvssin``
     - 0.5 nH
     - 0.35, 0.45, 0.5, 0.55 and 0.65 nH
     - the VSS_IN pin and the paddle
   * - Coupling of the two down-bonds
     - ``kbond``
     - 0.3
     - 0 to 0.5 in steps of 0.1
     - L_VSS and L_VSS_IN
   * - Paddle path
     - ``lpaddle``
     - 0.05 nH
     - 0 to 0.2 nH in 0.05 nH steps
     - the paddle and board ground

Running it
----------

``make package-sweep`` runs the sp and noise benches and a two-tone run at
the five corners for each parameter alone at the steps above, with the
others at their defaults, and then for the heavy package: every bond at
1.5 times its default (1.5, 0.45 and 0.75 nH), ``kbond`` 0.5 and
``lpaddle`` 0.2 nH, as the sp_heavy bench has it. That makes 28 settings
and 420 runs. A parameter of 0 is kept as 1 fH in the package model.

The twotone bench runs four tone pairs one after another, which would take
hours over the sweep, so the sweep reads IIP3 from benches/twotone_centre.sp,
the 2.440 and 2.445 GHz pair alone with the same settling and record. It is
registered in signoff/package.toml, which includes signoff/nahla.toml and
adds that bench and its row (iip3_centre, at least -10 dBm). A test keeps
the deck equal to the first pair of benches/twotone.sp. Each setting is one
run of ``signoff sim signoff/package.toml sp noise twotone_centre --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --at kbond=0.1`` with its own folder (here
``build/package_sweep/kbond_0.1``), and its corners run in parallel on
``JOBS`` cores, 6 by default. A setting takes about as long as its slowest
two-tone run, since sp and noise take a few seconds. The two-tone run took
about 75 s at tt, so we expect the whole sweep to take 40 to 50 minutes on
6 cores; it has not been timed.

benches/package_sweep.py takes each row's worst figure over the corners
from the run's values.csv, checks it against signoff's own table.md, and
writes ``build/package_sweep/table.rst`` and every figure of every run,
setting by setting and corner by corner, to
``build/package_sweep/figures.csv``. For each setting, the table gives the
worst S21 at 2.44 GHz and over the band, S11, S22, mu, NF at 2.44 GHz and
over the band, and IIP3 at 2.44 GHz, with their corners, then every row
that signoff found missed (s21_peak and s21_reject count, though the table
does not show them), and the design targets that are missed (S11 at most
-12 dB, mu at least 1.1). Below the table, it lists for each parameter the
steps at which every row holds at every corner. It exits non-zero when a
run left a figure out, so a crashed run never reads as a pass. Other steps
can be given on the command line, for example ``make package-sweep
PACKAGE_LVSS="0.25n 0.3n 0.35n"``, and a single setting at one corner with
``make package-sweep PACKAGE_SETTINGS=kbond=0.5 PACKAGE_CORNERS=tt JOBS=2``.

Results
-------

The sweep over the window above has not been run yet. Only single settings
at tt have been run through the target, as a check of the target and the
reader. The table below is
the output of the earlier sweep, ``make package-sweep JOBS=4`` on commit
08af8f4 (extracted core, coils of spice/nahla_top.spice), written by the
reader of that time. It swept each bond from 0 to 2 nH with a package that
had no coupling between the down-bonds and no paddle path, and it had no
band figures and no IIP3.

=================================  ============  ==============  ==============  =============  ===========  =================  ==============
Setting                            S21 (dB)      S11 (dB)        S22 (dB)        mu             NF (dB)      Rows missed        Targets missed
=================================  ============  ==============  ==============  =============  ===========  =================  ==============
lvdd=0n                            12.53 ff_hot  -12.73 ff_cold  -10.46 ff_cold  1.11 ss_hot    4.72 ss_hot  none               none
lvdd=0.25n                         12.48 ss_hot  -14.18 ff_cold  -13.62 ff_hot   1.14 ss_hot    4.61 ss_hot  none               none
lvdd=0.5n                          12.26 ss_hot  -13.15 ff_cold  -14.19 ff_hot   1.16 ss_hot    4.58 ss_hot  none               none
lvdd=1n                            12.04 ss_hot  -12.01 ff_cold  -14.16 ff_hot   1.17 ss_hot    4.56 ss_hot  none               none
lvdd=1.5n                          11.92 ss_hot  -11.51 ff_cold  -13.93 ff_cold  1.18 ss_hot    4.55 ss_hot  none               s11
lvdd=2n                            11.86 ss_hot  -11.23 ff_cold  -13.59 ff_cold  1.19 ss_hot    4.55 ss_hot  none               s11
lvss=0n                            12.31 ff_hot  -14.64 ff_cold  -9.80 ff_cold   1.11 ss_hot    4.68 ss_hot  s22                none
lvss=0.25n                         12.16 ss_hot  -13.04 ff_cold  -13.81 ff_hot   1.16 ss_hot    4.57 ss_hot  none               none
lvss=0.5n                          11.52 ss_hot  -8.92 ff_cold   -11.57 ff_cold  0.93 ss_cold   4.51 ss_hot  s11, mu            s11, mu
lvss=1n                            10.39 ss_hot  -5.70 ff_cold   -7.71 ff_cold   0.19 ss_cold   4.46 ss_hot  s21, s11, s22, mu  s11, mu
lvss=1.5n                          9.61 ss_hot   -4.61 ff_cold   -6.33 ff_cold   -0.03 ss_cold  4.44 ss_hot  s21, s11, s22, mu  s11, mu
lvss=2n                            9.06 ss_hot   -4.11 ff_cold   -5.54 ff_cold   -0.14 ff_cold  4.43 ss_hot  s21, s11, s22, mu  s11, mu
lvssin=0n                          13.35 ss_hot  -6.15 ss_hot    -11.46 ss_cold  1.20 ss_hot    5.09 ss_hot  s11, nf            s11
lvssin=0.25n                       12.80 ss_hot  -10.07 ss_hot   -13.06 ss_cold  1.18 ss_hot    4.77 ss_hot  none               s11
lvssin=0.5n                        12.04 ss_hot  -12.01 ff_cold  -14.16 ff_hot   1.17 ss_hot    4.56 ss_hot  none               none
lvssin=1n                          10.31 ss_hot  -6.61 ff_cold   -12.36 ff_hot   1.17 ss_hot    4.49 ss_hot  s21, s11           s11
lvssin=1.5n                        8.67 ss_hot   -4.79 ff_cold   -11.60 ff_hot   1.17 ss_hot    4.83 ss_hot  s21, s11           s11
lvssin=2n                          7.24 ss_hot   -3.91 ff_cold   -11.23 ff_hot   1.17 ss_hot    5.44 ss_hot  s21, s11, nf       s11
lvdd=1.5n lvss=0.45n lvssin=0.75n  10.52 ss_hot  -6.82 ff_cold   -11.35 ff_cold  0.89 ss_cold   4.42 ss_hot  s21, s11, mu       s11, mu
=================================  ============  ==============  ==============  =============  ===========  =================  ==============

Limits: S21 at least 11 dB, S11 at most -10 dB, S22 at most -10 dB, mu at least 1, NF at most 5 dB. Targets: S11 at most -12 dB, mu at least 1.1.

Every row holds at every corner with lvdd at 0 to 2 nH.
Every row holds at every corner with lvss at 0.25 nH.
Every row holds at every corner with lvssin at 0.25 to 0.5 nH.

The rows lvdd=1n and lvssin=0.5n are both the default package and agree,
as they must. The VDD bond can be anything from 0 to 2 nH: C_DEC and
R_DAMP keep the die's supply quiet, and mu stays at 1.11 or more. Only S11
at ff_cold drifts, to -11.2 dB at 2 nH, under the -12 dB target but inside
the limit.

The VSS bond is the tight one. The die floats on it (with the VDD bond in
parallel through C_DEC), and the output current returns through it, so a
longer VSS bond feeds the output back into stage 1
(doc/failures/21-package-island.rst). At 0.5 nH mu falls to 0.93 at
ss_cold and S11 to -8.9 dB; at 0 nH S22 misses at ff_cold (-9.8 dB),
because the output match was tuned with the default bond in it. Every row
holds at 0.25 and 0.3 nH (the default), so the integrator must keep the
VSS connection between about 0.25 and 0.3 nH, for example with four or
more parallel down-bonds to the paddle.

The VSS_IN bond is part of stage 1's degeneration and of the input match,
so S11 and the gain move with it in both directions. Every row holds from
0.25 to 0.5 nH (at 0.25 nH S11 is -10.1 dB at ss_hot, under the target).
At 1 nH S11 reads -6.6 dB and S21 10.3 dB. All three bonds at 1.5 times
their defaults fail S21, S11 and mu, mostly through the longer VSS bond.

The target of mu above 1 and S11 at or below -10 dB over the whole sweep is
not met: it holds for the VDD bond alone. It stands in the pending list
(package_range).
