Noise figure at ss_hot with stage 1 on its own reference
========================================================

**Seen.** The first full ``signoff run signoff/nahla_core.toml`` on the
isolated-well layout passed DRC in both decks, LVS (100 devices and
17 ports), the extraction and the planted fault, and failed the noise row:
5.68 dB at ss_hot against at most 5.0 dB. The five corners ran from
2.87 dB (ff_cold) to 5.68 dB, with 4.28 dB at tt. The schematic gives
3.75 dB at tt and 4.83 dB at ss_hot (``signoff sim --schematic``).

**Cause.** Mostly the change to stage 1's connections, not the well. We
wrote the new connections by hand into the extraction of the layout before
the well (the layout of commit 9b8aac8) and ran the noise deck on it with
signoff's own deck and start-up file, in ngspice directly, because ``signoff
sim`` refuses a netlist that no longer matches the schematic:

.. list-table::
   :header-rows: 1

   * - Extraction
     - NF at tt, dB
     - NF at ss_hot, dB
   * - layout of 9b8aac8 with its old connections
     - 3.55
     - 4.73
   * - the same with M1's body on S1
     - 3.77
     - 5.04
   * - with M2's body on S1
     - 3.52
     - 4.66
   * - with C_VC1 to S1 behind R_FVC
     - 4.08
     - 5.43
   * - with C_VB1 to S1 behind R_FVB1
     - 3.55
     - 4.73
   * - with 150 fF from S1 to VDD
     - 3.56
     - 4.74
   * - with all of these
     - 4.17
     - 5.53
   * - the isolated-well layout
     - 4.28
     - 5.68

The well itself adds 0.11 dB at tt and 0.15 dB at ss_hot, mostly through
G1: the gate bars and the tap lines over the array load G1 to S1 where they
loaded it to VSS before (181 fF against 95 fF). With those 181 fF moved onto
VSS by hand, the drawn layout gives 4.05 dB at tt and 5.37 dB at ss_hot.
With C_VC1 alone returned to VSS it gives 3.96 and 5.28 dB.

**Open.** The layout cannot win back 0.68 dB at ss_hot: with every
extracted capacitor on G1 taken out, the figure at tt falls by 0.6 dB only.
The row needs stage 1's connections or the input match in
spice/nahla_top.spice looked at again on the extraction.

**Fix.** The cascode M2 left the isolated p-well and C_VC1 went back to
VSS (doc/failures/29-cascode-on-s1.rst); only M1 and C_VB1 stay on S1.
The coils and stage 2 were retuned with that stage 1, and the noise row
holds at every corner on the redrawn core (the README gives the figures).
