Detector device slower than the tone it detects
===============================================

**Seen.** The square-law device M1 of rf_detector and its bias twin MN_BD in
lna_bias were W 2 um, L 1 um at 10 uA. A scratch sweep (not kept, signoff sim
at ss_hot, schematic devices) read an fT of 1.13 GHz from the short-circuit
current gain, against the 2.44 GHz tone. The kit's nfet_01v8 is quasi-static
(trnqsmod = 0), so the 51.9 mV rise of the det_block bench at ss_hot assumed
a channel that follows the RF.

**Cause.** L was set at 1 um for matching, and at 10 uA the channel charge of
a 2 um² gate cannot follow 2.44 GHz. We want fT of at least three times the
tone (7.32 GHz) at ss_hot for both devices of the pair.

**Fix.** Three tries, each on the det_block bench (signoff sim, schematic):

.. list-table::
   :header-rows: 1

   * - Try
     - M1 and MN_BD
     - Mirror M3 to M5
     - mir at ss_hot
     - fT of M1, ss_hot
     - fT of M1, ss_cold
   * - 1
     - W 1.68, L 0.18
     - pfet_01v8, W 2, L 1
     - 0.42 V
     - 8.40 GHz
     - 8.83 GHz
   * - 2
     - W 1.68, L 0.18
     - pfet_01v8, W 4, L 1
     - 0.51 V
     - 8.73 GHz
     - 9.21 GHz
   * - 3
     - W 1.68, L 0.18
     - pfet_01v8_lvt, W 4, L 1
     - 0.93 V
     - 10.04 GHz
     - 11.15 GHz

The size came from a scratch sweep at 10 uA over the kit's bin widths and
lengths, with 0.9 V on the drain. At ss_hot W 1.26, L 0.25 gave 8.2 GHz,
W 1.68, L 0.18 gave 9.8 GHz and W 1.26, L 0.15 gave 14.2 GHz. We kept
L 0.18 with the widest of these devices to hold the area for matching.

Try 1 met the row with little margin because the standard-Vt mirror diode M3
needed 1.28 V of source-gate voltage at ss_hot. That left M1 with 0.42 V on
its drain, below its 0.75 V gate, and near the edge of saturation. The
LVT mirror of try 3 holds mir between 0.79 V (ss_cold) and 1.23 V (ff_hot).
The lowest fT of the pair is now that of the diode MN_BD, 9.49 GHz at ss_hot.

The fT is read from |id/ig| of a copy of M1 in the block bench at 100 MHz,
with its gate at VBD and its drain held at the operating point of mir. The
figure is flat from 20 MHz to 1 GHz. Note that gm / (2 pi Cgg) from the
device's own cgg reads 14.2 GHz for the same device, because BSIM4's cgg
leaves out the overlap and fringe capacitance. The current-gain figure
includes them.

**Matching.** Over 30 samples at tt (scratch, two diodes at 10 uA each),
the sigma of the gate-voltage difference of the pair grew from 5.1 mV at
W 2, L 1 to 13.9 mV at W 1.68, L 0.18. The lower overdrive of the new
device raises the curvature, so the rise grew about threefold and the
mismatch run keeps a wide margin. Over the 10 samples at tt the det bench
read 134.3 to 154.8 mV of rise (signoff sim, schematic). The DC level of
ATEST moves more, 372 to 528 mV at -30 dBm, which the tester windows must
allow.

**Result.** det_block (signoff sim, schematic) at the five corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - fT of M1
     - fT of MN_BD
     - RFOUT load
     - Output resistance into ATEST
     - det rise
   * - tt
     - 11.4 GHz
     - 10.2 GHz
     - 8.0 fF
     - 14.8 kohm
     - 148.7 mV
   * - ss_hot
     - 10.0 GHz
     - 9.5 GHz
     - 8.4 fF
     - 17.2 kohm
     - 138.5 mV
   * - ss_cold
     - 11.1 GHz
     - 11.3 GHz
     - 8.5 fF
     - 16.1 kohm
     - 181.8 mV
   * - ff_cold
     - 15.0 GHz
     - 11.6 GHz
     - 7.6 fF
     - 12.3 kohm
     - 183.1 mV
   * - ff_hot
     - 13.2 GHz
     - 9.5 GHz
     - 7.6 fF
     - 13.1 kohm
     - 123.7 mV

The det rise is that of the det bench on the whole circuit (signoff sim,
schematic), on the design of commit 3359a65, before C_DEC and the stages'
resized resistors joined it. Before the change it was 43.1 mV at tt and
29.9 mV at ff_hot. With both, the sign-off run named in the README gives
176.5 mV at tt and 140.0 mV at ff_hot.

**Resistor width.** The detector load R2 was 1 um wide, a width the kit
cannot draw. At W 1.41 um the model gives 15.0 kohm at L 64 um (14.997 kohm
before, op at 20 uA, tt), 17.52 against 17.44 kohm at ss_hot and 12.54
against 12.57 kohm at ff_cold. Scaling the squares alone would have given
L 63.5 um, because of the end resistance.
