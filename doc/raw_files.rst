Reading ngspice raw files
=========================

The noise benches leave their results in ngspice raw files (``ac.raw``,
``noise.raw`` and the ``_bare`` pair of the noise bench, ``ac.raw`` and
``noise.raw`` of the nf_sweep bench), and rf/readers.py reads them through
spicelib's ``RawRead`` (pinned in rf/requirements.txt). The sp bench writes
Touchstone, which scikit-rf reads.

``read_raw`` returns every plot of a file as a ``RawPlot`` with its name,
flags, variables, types and vectors, so the noise code does not depend on
spicelib's classes. Note that spicelib is licensed under GPL-3.0.

How it was checked
------------------

Before the hand-written parser was removed, both readers read the same
files, and every plot name, flag, variable name, type and value was
compared. They agreed exactly on all 32 files, titles and number types
included:

.. list-table::
   :header-rows: 1

   * - Files
     - Plots
     - Kind
   * - ``ac.raw``, ``noise.raw`` of tests/cases/rf/attenuator_noise.sp, binary and ASCII
     - AC Analysis, Noise Spectral Density Curves
     - complex and real, one point
   * - tests/cases/rf/kit_noise_names.raw
     - Noise Spectral Density Curves, 29 vectors with the kit's device names
     - real, ASCII
   * - ``sp.raw`` of an sp analysis of the same attenuator, binary and ASCII
     - SP Analysis, 19 vectors (S, Y and Z parameters)
     - complex, 991 points
   * - several plots in one file (``write FILE sp1.all noise1.all noise2.all`` and an ac plot with two noise plots), binary and ASCII
     - two or three plots, the last an Integrated Noise plot without a scale
     - complex and real
   * - ``ac.raw``, ``noise.raw``, ``ac_bare.raw``, ``noise_bare.raw`` of the noise bench at tt and ss_hot (``signoff sim signoff/nahla.toml noise``)
     - AC Analysis, Noise Spectral Density Curves with 1188 vectors
     - binary, extracted core
   * - ``ac.raw``, ``noise.raw`` of the nf_sweep bench at the five corners (``make nf-sweep``)
     - AC Analysis, Noise Spectral Density Curves
     - binary, 91 points

What rf adds
------------

spicelib reads every well-formed file correctly but lets some damaged ones
through. Each of these cases was made by editing a test file, and
``read_raw`` now refuses it:

.. list-table::
   :header-rows: 1

   * - Damage
     - spicelib 1.6.4 alone
     - read_raw
   * - empty file
     - no plots, no error
     - "file is empty"
   * - ``No. Variables`` above or below the list
     - reads the listed variables
     - "header promises 13 variables and lists 12"
   * - unknown flag (``Flags: spline``)
     - reads the data as real
     - "unknown flags"
   * - a ``Dimensions:`` line
     - reads the data flat
     - "multi-dimensional plots are not supported"
   * - a plot header cut before its data
     - drops the plot
     - "holds 3 plot headers and spicelib read 2 plots"

The other damaged files of rf/tests (too few points, a truncated binary
section, a value that is not a number, a header line without its colon) make
spicelib raise, and ``read_raw`` passes its message on with the file's
name. An ASCII file that promises more points than it holds fails with
spicelib's "end of file encountered too early", because spicelib reads ASCII
values while it reads the header and the point count is not known yet.
Bytes after the last complete plot that hold no plot header are ignored,
where the hand-written parser refused them. They cannot change a vector
that was read.

spicelib reads the header a character at a time, so the noise bench's
``noise.raw`` (1188 vectors) takes about 0.09 s against 0.005 s with the
hand-written parser. The noise bench gives the figures it gave before
(``signoff sim signoff/nahla.toml noise --corner tt,ss_hot``: 3.3919 dB at
tt and 4.3384 dB at ss_hot, nf_bare_db 3.115 and 4.026).
