VSS return sweep
================

The macro has one VSS pin, and the integrator connects it to ground through
a few parallel down-bonds. Every RF bench models that return as an inductor
and 0.1 ohm from the VSS pin to ground (``lret`` and ``rret`` in the sp and
noise decks, 0.2 nH by default). The input network (L_ESD, the pad and L_S)
is referenced to VSS while the 50 ohm source is referenced to ground, so any
RF current in the return is fed back into the match. Stage 2 used to close
its RF current through the return. C_DEC (147 pF of MIM from VDD to VSS in
lna_stage2) now closes it on chip, and the coils are unchanged. Failure
note 09 gives the history.

Running it
----------

``make return-sweep`` runs the sp and noise benches at every corner for each
return inductance in ``RETURN_NH`` (0, 0.1, 0.2, 0.3 and 0.5 nH), with 0.1 ohm
kept. Each run is ``signoff sim signoff/nahla.toml BENCH --corner CORNER
--at lret=Ln`` with its own folder ``build/return_sweep/BENCH_CORNER_Ln``,
and benches/return_sweep.py gathers the figures and signoff's verdict on each
row into ``build/return_sweep/table.rst``. It exits non-zero when a run left
no result. Other steps can be given on the command line, for example
``make return-sweep RETURN_NH="0.01 0.02 0.03" RETURN_DIR=build/return_sweep_fine``.

Results
-------

All figures are from the schematic. S11 and S22 are the worst over 2.40 to
2.48 GHz, and mu is the least from 0.1 to 10 GHz. The table below is the
output of ``make return-sweep`` on commit 0e50c4e, before the detector's
resize (doc/failures/08-detector-ft.rst) lightened RFOUT by about 8 fF. At
0.2 nH it agrees with the sign-off run named in the README to within
0.05 dB.

=======  ===========  ========  =======  ========  ========  ====  ===========
Corner   Return (nH)  S21 (dB)  NF (dB)  S11 (dB)  S22 (dB)  mu    Rows missed
=======  ===========  ========  =======  ========  ========  ====  ===========
tt       0            19.79     3.36     -21.81    -19.96    1.23  none
tt       0.1          19.72     3.35     -24.84    -20.66    1.23  none
tt       0.2          19.72     3.35     -24.50    -20.54    1.23  none
tt       0.3          19.72     3.35     -24.38    -20.51    1.23  none
tt       0.5          19.72     3.35     -24.30    -20.48    1.23  none
ss_hot   0            19.29     4.24     -14.60    -14.58    1.19  none
ss_hot   0.1          19.22     4.23     -15.68    -14.67    1.19  none
ss_hot   0.2          19.22     4.23     -15.57    -14.65    1.19  none
ss_hot   0.3          19.22     4.23     -15.53    -14.64    1.19  none
ss_hot   0.5          19.22     4.23     -15.51    -14.63    1.19  none
ss_cold  0            20.75     2.78     -14.77    -15.35    1.20  none
ss_cold  0.1          20.65     2.77     -15.97    -15.50    1.20  none
ss_cold  0.2          20.66     2.77     -15.86    -15.46    1.20  none
ss_cold  0.3          20.66     2.77     -15.83    -15.45    1.20  none
ss_cold  0.5          20.66     2.77     -15.80    -15.44    1.20  none
ff_cold  0            19.84     2.45     -14.20    -13.17    1.27  none
ff_cold  0.1          19.81     2.44     -12.58    -13.15    1.27  none
ff_cold  0.2          19.80     2.44     -12.86    -13.16    1.27  none
ff_cold  0.3          19.80     2.44     -12.94    -13.16    1.27  none
ff_cold  0.5          19.79     2.44     -12.99    -13.17    1.27  none
ff_hot   0            17.59     3.96     -15.62    -13.65    1.26  none
ff_hot   0.1          17.58     3.94     -14.71    -13.61    1.26  none
ff_hot   0.2          17.57     3.95     -14.85    -13.63    1.26  none
ff_hot   0.3          17.57     3.95     -14.89    -13.63    1.26  none
ff_hot   0.5          17.57     3.95     -14.92    -13.63    1.26  none
=======  ===========  ========  =======  ========  ========  ====  ===========

Every row holds at every corner of the sweep up to a return of 0.5 nH (0.1 ohm).

Two more runs of the same target cover the returns around and beyond the
standard steps, all at the five corners:

* 0.01 to 0.08 nH in steps of 0.01 nH (``RETURN_DIR=build/return_sweep_fine``).
  C_DEC and a small return form a tank that falls in band near 0.03 nH. It
  holds every row, and its worst point is S11 -11.1 dB at ff_cold and
  0.04 nH. S21 rises by up to 1 dB and NF by up to 0.1 dB there.
* 0.7, 1, 1.5 and 2 nH (``RETURN_DIR=build/return_sweep_high``). Every row
  holds. The worst S11 is -13.0 dB (ff_cold) and the least mu is 1.18
  (ss_hot, 2 nH).

Every row therefore holds at every corner with any return from 0 to 2 nH
and 0.1 ohm, the largest tried, as long as VDD is decoupled to ground at
the macro's pin, which is what the benches model with an ideal supply. Note
what that means: with an ideal VDD, C_DEC holds the chip's VSS at ground
through the VDD pin, so the return carries little RF current and the sweep
shows mostly that. A
VDD bond in series with the supply breaks this. With 0.2 nH of VSS return,
S11 at ss_hot reads -11.0 dB with 0.1 nH of VDD bond and -9.3 dB with
0.2 nH (failure note 10), so the integrator must keep the VDD connection
under about 0.1 nH with its decoupling at the pin.

On the extracted core
---------------------

``make return-sweep`` in the fresh clone of the CI run of ba8dce8 ran the
standard steps again on the drawn core, with the coils retuned on the
extraction (L_G 1.7 nH, L_D2 6 nH). At 0.2 nH it equals the CI run. The
fine steps around 0.03 nH and the returns of 0.7 to 2 nH have not been
rerun on the extraction.

=======  ===========  ========  =======  ========  ========  ====  ===========
Corner   Return (nH)  S21 (dB)  NF (dB)  S11 (dB)  S22 (dB)  mu    Rows missed
=======  ===========  ========  =======  ========  ========  ====  ===========
tt       0            19.03     3.40     -23.48    -19.71    1.23  none
tt       0.1          18.85     3.39     -26.59    -20.24    1.23  none
tt       0.2          18.87     3.39     -25.97    -20.13    1.23  none
tt       0.3          18.88     3.39     -25.81    -20.10    1.23  none
tt       0.5          18.89     3.39     -25.70    -20.09    1.23  none
ss_hot   0            18.08     4.34     -16.27    -13.72    1.19  none
ss_hot   0.1          17.95     4.34     -17.24    -13.60    1.19  none
ss_hot   0.2          17.97     4.34     -17.08    -13.60    1.19  none
ss_hot   0.3          17.97     4.34     -17.03    -13.60    1.19  none
ss_hot   0.5          17.98     4.34     -17.00    -13.60    1.19  none
ss_cold  0            19.79     2.77     -16.30    -14.46    1.20  none
ss_cold  0.1          19.61     2.77     -17.78    -14.35    1.20  none
ss_cold  0.2          19.63     2.77     -17.54    -14.35    1.20  none
ss_cold  0.3          19.64     2.77     -17.48    -14.35    1.20  none
ss_cold  0.5          19.64     2.77     -17.43    -14.35    1.20  none
ff_cold  0            19.67     2.40     -16.62    -15.20    1.27  none
ff_cold  0.1          19.40     2.39     -14.71    -15.05    1.27  none
ff_cold  0.2          19.44     2.39     -15.06    -15.09    1.27  none
ff_cold  0.3          19.45     2.39     -15.15    -15.10    1.27  none
ff_cold  0.5          19.46     2.39     -15.22    -15.11    1.27  none
ff_hot   0            16.99     4.02     -17.85    -15.60    1.26  none
ff_hot   0.1          16.82     4.01     -16.40    -15.53    1.26  none
ff_hot   0.2          16.85     4.01     -16.66    -15.56    1.26  none
ff_hot   0.3          16.85     4.01     -16.72    -15.57    1.26  none
ff_hot   0.5          16.86     4.01     -16.77    -15.57    1.26  none
=======  ===========  ========  =======  ========  ========  ====  ===========

Every row holds at every corner of the sweep up to a return of 0.5 nH (0.1 ohm).
