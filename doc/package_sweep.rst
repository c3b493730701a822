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
two-tone run, since sp and noise take a few seconds. ``make package-sweep
JOBS=8`` on commit b58e416 took 35 minutes on 8 cores.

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

``make package-sweep JOBS=8`` on commit b58e416, the band-tuned design
(extracted core, coils of spice/nahla_top.spice), wrote the table below
(build/package_sweep/table.rst, every figure in figures.csv). The rows
lvdd=1n, lvss=0.3n, lvssin=0.5n, kbond=0.3 and lpaddle=0.05n are all the
default package and agree with each other and with the sign-off run.

========================================================  ============  =============  ==============  ==============  ============  ===========  ============  ==============  ==========================  ==============
Setting                                                   S21 (dB)      S21 band (dB)  S11 (dB)        S22 (dB)        mu            NF (dB)      NF band (dB)  IIP3 (dBm)      Rows missed                 Targets missed
========================================================  ============  =============  ==============  ==============  ============  ===========  ============  ==============  ==========================  ==============
lvdd=0n                                                   10.70 ff_hot  10.65 ff_hot   -12.27 ff_cold  -11.05 ff_cold  1.09 ss_hot   4.55 ss_hot  4.66 ss_hot   -7.43 ss_cold   s21, s21_band               mu
lvdd=0.25n                                                11.17 ff_hot  11.07 ff_hot   -12.30 ff_cold  -11.27 ff_cold  1.11 ss_hot   4.53 ss_hot  4.65 ss_hot   -8.67 ss_cold   none                        none
lvdd=0.5n                                                 11.36 ff_hot  11.24 ff_hot   -12.21 ff_cold  -11.33 ff_cold  1.13 ss_hot   4.53 ss_hot  4.64 ss_hot   -9.18 ss_cold   none                        none
lvdd=1n                                                   11.53 ff_hot  11.38 ff_hot   -12.08 ff_cold  -11.37 ff_cold  1.15 ss_hot   4.53 ss_hot  4.64 ss_hot   -9.63 ss_cold   none                        none
lvdd=1.5n                                                 11.61 ff_hot  11.45 ff_hot   -12.01 ff_cold  -11.25 ss_hot   1.16 ss_hot   4.53 ss_hot  4.64 ss_hot   -9.84 ss_cold   none                        none
lvdd=2n                                                   11.65 ff_hot  11.48 ff_hot   -11.96 ff_cold  -11.17 ss_hot   1.17 ss_hot   4.53 ss_hot  4.64 ss_hot   -9.96 ss_cold   none                        s11
lvss=0.2n                                                 11.33 ff_hot  11.19 ff_hot   -12.55 ff_cold  -10.91 ff_cold  1.13 ss_hot   4.54 ss_hot  4.65 ss_hot   -9.23 ss_cold   none                        none
lvss=0.3n                                                 11.53 ff_hot  11.38 ff_hot   -12.08 ff_cold  -11.37 ff_cold  1.15 ss_hot   4.53 ss_hot  4.64 ss_hot   -9.63 ss_cold   none                        none
lvss=0.4n                                                 11.70 ff_hot  11.54 ff_hot   -11.58 ff_cold  -10.69 ss_hot   1.18 ss_hot   4.52 ss_hot  4.63 ss_hot   -9.95 ss_cold   none                        s11
lvss=0.5n                                                 11.84 ff_hot  11.68 ff_hot   -11.10 ff_cold  -10.05 ss_hot   1.20 ss_hot   4.51 ss_hot  4.62 ss_hot   -10.19 ss_cold  iip3_centre                 s11
lvss=0.6n                                                 11.96 ff_hot  11.80 ff_hot   -10.65 ff_cold  -9.46 ss_hot    1.22 ss_cold  4.50 ss_hot  4.61 ss_hot   -10.40 ss_cold  s22, s21_peak, iip3_centre  s11
lvssin=0.35n                                              11.81 ff_hot  11.69 ff_hot   -14.43 ff_cold  -11.25 ss_hot   1.15 ss_hot   4.56 ss_hot  4.68 ss_hot   -9.84 ss_cold   none                        none
lvssin=0.45n                                              11.62 ff_hot  11.48 ff_hot   -12.78 ff_cold  -11.34 ss_hot   1.15 ss_hot   4.54 ss_hot  4.65 ss_hot   -9.71 ss_cold   none                        none
lvssin=0.5n                                               11.53 ff_hot  11.38 ff_hot   -12.08 ff_cold  -11.37 ff_cold  1.15 ss_hot   4.53 ss_hot  4.64 ss_hot   -9.63 ss_cold   none                        none
lvssin=0.55n                                              11.43 ff_hot  11.28 ff_hot   -11.45 ff_cold  -11.34 ff_cold  1.15 ss_hot   4.52 ss_hot  4.63 ss_hot   -9.55 ss_cold   none                        s11
lvssin=0.65n                                              11.23 ff_hot  11.07 ff_hot   -10.36 ff_cold  -11.29 ff_cold  1.15 ss_hot   4.51 ss_hot  4.61 ss_hot   -9.39 ss_cold   none                        s11
kbond=0                                                   11.29 ff_hot  11.20 ff_hot   -9.44 ff_cold   -9.88 ss_hot    1.15 ss_hot   4.47 ss_hot  4.57 ss_hot   -8.78 ss_cold   s11, s22, s21_peak          s11
kbond=0.1                                                 11.38 ff_hot  11.27 ff_hot   -10.21 ff_cold  -10.32 ss_hot   1.15 ss_hot   4.49 ss_hot  4.59 ss_hot   -9.07 ss_cold   none                        s11
kbond=0.2                                                 11.46 ff_hot  11.33 ff_hot   -11.08 ff_cold  -10.82 ss_hot   1.15 ss_hot   4.51 ss_hot  4.62 ss_hot   -9.35 ss_cold   none                        s11
kbond=0.3                                                 11.53 ff_hot  11.38 ff_hot   -12.08 ff_cold  -11.37 ff_cold  1.15 ss_hot   4.53 ss_hot  4.64 ss_hot   -9.63 ss_cold   none                        none
kbond=0.4                                                 11.59 ff_hot  11.42 ff_hot   -13.22 ff_cold  -10.70 ff_cold  1.15 ss_hot   4.55 ss_hot  4.67 ss_hot   -9.89 ss_cold   none                        none
kbond=0.5                                                 11.64 ff_hot  11.45 ff_hot   -12.94 ss_cold  -10.05 ff_cold  1.15 ss_hot   4.57 ss_hot  4.69 ss_hot   -10.14 ss_cold  iip3_centre                 none
lpaddle=0n                                                11.47 ff_hot  11.35 ff_hot   -12.02 ff_cold  -11.13 ss_hot   1.14 ss_hot   4.52 ss_hot  4.63 ss_hot   -9.28 ss_cold   none                        none
lpaddle=0.05n                                             11.53 ff_hot  11.38 ff_hot   -12.08 ff_cold  -11.37 ff_cold  1.15 ss_hot   4.53 ss_hot  4.64 ss_hot   -9.63 ss_cold   none                        none
lpaddle=0.1n                                              11.58 ff_hot  11.40 ff_hot   -12.10 ff_cold  -10.98 ff_cold  1.16 ss_hot   4.53 ss_hot  4.65 ss_hot   -9.96 ss_cold   none                        none
lpaddle=0.15n                                             11.63 ff_hot  11.43 ff_hot   -12.09 ff_cold  -10.61 ff_cold  1.17 ss_hot   4.54 ss_hot  4.65 ss_hot   -10.28 ss_cold  iip3_centre                 none
lpaddle=0.2n                                              11.67 ff_hot  11.45 ff_hot   -12.05 ff_cold  -10.26 ff_cold  1.19 ss_hot   4.55 ss_hot  4.66 ss_hot   -10.58 ss_cold  iip3_centre                 none
lvdd=1.5n lvss=0.45n lvssin=0.75n kbond=0.5 lpaddle=0.2n  11.82 ff_hot  11.46 ff_hot   -10.19 ss_cold  -8.91 ff_cold   1.22 ss_cold  4.56 ss_hot  4.68 ss_hot   -12.04 ss_cold  s22, iip3_centre            s11
========================================================  ============  =============  ==============  ==============  ============  ===========  ============  ==============  ==========================  ==============

Limits: S21 at least 11 dB, S21 band at least 11 dB, S11 at most -10 dB, S22 at most -10 dB, mu at least 1, NF at most 5 dB, NF band at most 5 dB, IIP3 at least -10 dBm. Targets: S11 at most -12 dB, mu at least 1.1.

Every row holds at every corner with lvdd at 0.25 to 2 nH.
Every row holds at every corner with lvss at 0.2 to 0.4 nH.
Every row holds at every corner with lvssin at 0.35 to 0.65 nH.
Every row holds at every corner with kbond at 0.1 to 0.4.
Every row holds at every corner with lpaddle at 0 to 0.1 nH.

mu stays at 1.09 or more over the whole window, the heavy package included:
the loss of stability that the earlier design met at 0.5 nH of VSS bond is
gone (doc/failures/29-cascode-on-s1.rst, 30-shared-package-paths.rst).
What a package can still cost is gain and linearity, as the rows show.

- A longer ground path, whether a longer VSS bond, more coupling between
  the down-bonds or a longer paddle path, adds gain at the slow corners and
  so takes IIP3 at ss_cold under -10 dBm: at 0.5 nH of VSS bond, at k 0.5
  and at 0.15 nH of paddle path. At 0.6 nH of VSS bond S22 misses
  (-9.5 dB at ss_hot) and S21 peaks 1.5 dB over the band.
- Without coupling (k 0) the match, tuned with k 0.3, misses: S11 -9.4 dB
  at ff_cold and S22 -9.9 dB at ss_hot. From k 0.1 to 0.4 every row holds.
- With no VDD bond at all S21 at ff_hot falls to 10.7 dB; from 0.25 to
  2 nH every row holds.
- The VSS_IN bond moves the input match: from 0.35 to 0.65 nH every row
  holds, with S11 up to -10.4 dB at 0.65 nH.
- The heavy package holds stability and S11 (the rows mu_heavy and
  s11_heavy of the sign-off) but misses S22 (-8.9 dB at ff_cold) and IIP3
  (-12.0 dBm at ss_cold).

The window in which every row holds at every corner is therefore: VDD 0.25
to 2 nH, VSS 0.2 to 0.4 nH, VSS_IN 0.35 to 0.65 nH, k 0.1 to 0.4 and a
paddle path up to 0.1 nH, each with the others at their defaults. The plan
asks for VSS up to 0.6 nH, k from 0 to 0.5, 0.2 nH of paddle path and all
at 1.5 times together; what misses there stands in the pending list
(package_range).

Earlier sweeps
--------------

The sweep on commit 08af8f4, before the down-bonds were coupled and with
stage 1 tuned below the band, held every row only for 0.25 to 0.3 nH of VSS
bond: at 0.5 nH mu fell to 0.93 at ss_cold and S11 to -8.9 dB, and with
every bond at 1.5 times mu was 0.89. Its table is in the history of this
file.
