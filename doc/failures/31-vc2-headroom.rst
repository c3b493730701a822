Headroom of stage 2's cascode bias
==================================

**Seen.** The op bench on the core of commit 8fd258d (its extraction with
stage 1's new nets written in by hand) gave MP_C2, the 10 uA PMOS source
that feeds VC2, a saturation margin of -21.8 mV at tt, -109.7 mV at
ss_hot and -51.0 mV at ss_cold (Vds 160 mV against a Vdsat of 211 mV
there), against the row op_margin of at least 50 mV. VC2 then follows the
supply at the slow corners.

**Cause.** VC2 was set about 1.5 V above VSS by R_C2 (95 kohm) over a diode,
so at 1.7 V only 0.2 V was left across MP_C2, and the mirror's W 4 L 1
devices run at about 0.27 V of Vdsat for 10 uA.

**Attempts.** Each was run with the op bench's deck and post script, and the
first two with the fast two-tone proxy below, on a copy of the extraction
of commit 8fd258d with the tapped stage 2 and its coils written in; the
copies were not kept. The proxy is the twotone deck with 20 MHz between the
tones and a 50 ns record, which read within 0.3 dB of the full bench on
three points checked.

1. R_C2 at 46 um (VC2 lower by about 0.25 V), mirrors unchanged: MP_C2
   keeps 97 mV at ss_hot and every device 92 mV, but M3 then has 0.2 V less
   Vds and the input IP3 at ss_hot fell from -10.2 to -11.8 dBm.
2. VC2 taken from VDD through 24 to 38 um of R_C2 and a 10 uA NMOS sink, so
   it tracks the supply: MP_C2 is gone, but the stage-2 replica's cascode
   MN_4R, whose drain sits at VB2, goes into triode at ff_hot (-59 mV at
   24 um), the stage-2 current follows VC2 through M3's drain-induced
   barrier lowering (11.0 to 12.1 mA of supply at ff_hot), and at 38 um,
   where MN_4R keeps 58 mV, VC2 is 1.25 V at ss_hot and the IP3 there fell by
   3.3 dB.
3. The mirror PMOS widened six times (W 24, L 1) so it runs near weak
   inversion with about 0.15 V of Vdsat, R_C2 at 64 um: MP_C2 keeps about
   76 mV at ss_hot with VC2 near 1.45 V. The wider mirror gives 5 % more
   current into the stages (its diode sits at a lower Vsd than its outputs),
   which MP_1 and MP_2 at W 22.08 take back.

**Fix.** The third. The op bench's figures on the final extraction are in
the README.
