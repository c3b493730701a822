NAHLA datasheet
===============

NAHLA is a 2.44 GHz low-noise amplifier macro on SKY130 for the receive path
of a low-energy radio, with an LC ESD network at its input that is part of the
match. It runs from 1.7 to 1.9 V over -40 to 85 C and draws about 8.3 mA.
A serial test port switches it between normal, detector, bias-monitor and
power-down modes, and ATEST gives a tester a DC view of the chip.

Every figure here is from the extracted core, with the pad, the coils and the
rail clamp (still a schematic) around it, in the fresh-clone run of .ci/run
of commit 05df856 named in the README, unless a line names another run. The
schematic's figures beside them come from the run of 4849c65, before the
core was drawn and L_G and L_D2 were retuned.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - RF input from a 50 ohm pad. Only the pad, L_ESD and C_ESD touch it.
   * - RFOUT
     - output
     - RF output, matched to 50 ohm and DC-blocked. It must see 50 ohm in
       every mode, including on the tester.
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - IREF
     - input
     - 10 uA sourced into the pin
   * - ATEST
     - analog output
     - detector or bias voltage; high impedance in normal and power-down
       modes
   * - SCK, SDI, SLE
     - input
     - serial test port, sampled on the rising edge of SCK, up to 50 MHz
   * - RSTN
     - input
     - active-low asynchronous reset to normal mode

Integration
-----------

The five coils (L_ESD 2.2 nH, L_G 1.7 nH, L_S 0.45 nH, L_D1 8 nH, L_D2 6 nH)
are outside the drawn core and connect to its pins ESD_OUT, G1, S1, D1 and
D2. Each is a lumped model with the series resistance that gives Q = 12 at
2.44 GHz. The resistances that a C-only extraction cannot see, worked out
from the drawn geometry (R_WIRE_IN 0.01 ohm, R_GPOLY 0.97 ohm, R_SBUS
0.08 ohm), sit beside them in nahla_top. The core is 584 by 269 um.

The macro has one VSS pin, and the figures below hold with 0.2 nH and
0.1 ohm between it and ground, as a few parallel down-bonds give. The return
sweep on the schematic (doc/return_sweep.rst) held every row with any return
from 0 to 2 nH; it has not been rerun on the extraction.
This needs VDD decoupled to ground right at the macro's pin, because C_DEC
(147 pF on chip) ties VDD and VSS together at RF and the chip's ground then
returns through both pins. Keep the connection from the VDD pin to its
decoupling under 0.1 nH. With 0.2 nH there, S11 at ss_cold reads -9.4 dB
and S22 at ff_cold -9.9 dB on the extracted core, which misses the
specification (doc/failures/10-vdd-bond-with-return.rst, an exploration run
outside CI).

Hold RSTN low while VDD ramps. The select lines cannot open two mux gates in
any state of the mode flops, but PD and DET_EN power up at random. RFOUT must
see 50 ohm in every mode, on the tester too, because the detector rise and
the match are specified into that load.

Electrical characteristics
--------------------------

VDD = 1.8 V and 27 C (tt) unless the corner is named. The worst corner is the
worst of tt, ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -40 C), ff_cold (1.9 V,
-40 C) and ff_hot (1.9 V, 85 C).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - Worst corner
     - Limit
     - Schematic, tt / worst
   * - S21
     - 2.44 GHz
     - 18.9 dB
     - 16.8 dB (ff_hot)
     - at least 11 dB
     - 19.7 / 17.6 dB
   * - Noise figure
     - 2.44 GHz, source at 290 K
     - 3.39 dB
     - 4.34 dB (ss_hot)
     - at most 5.0 dB
     - 3.35 / 4.23 dB
   * - S11
     - 2.40 to 2.48 GHz
     - -26.0 dB
     - -15.1 dB (ff_cold)
     - at most -10 dB
     - -24.5 / -12.9 dB
   * - S22
     - 2.40 to 2.48 GHz
     - -20.1 dB
     - -13.6 dB (ss_hot)
     - at most -10 dB
     - -20.6 / -13.2 dB
   * - Stability factor mu
     - 0.1 to 10 GHz
     - 1.23
     - 1.19 (ss_hot)
     - above 1
     - 1.23 / 1.19
   * - Supply current
     - normal mode
     - 8.30 mA
     - 9.21 mA (ff_hot, pd bench before its latch edge)
     - at most 11 mA at tt
     - 8.32 / 9.10 mA
   * - Supply current
     - power-down
     -
     - 0.12 uA (ff_hot)
     - at most 10 uA at ff_hot (stretch)
     - 0.12 uA
   * - HBM gate-source peak
     - 2 kV, either polarity, unpowered
     - 1.38 V
     - 1.46 V (ss_hot)
     - at most 3.5 V
     - 1.41 / 1.49 V
   * - Detector rise
     - -30 to -20 dBm at 2.44 GHz
     - 147.9 mV
     - 116.5 mV (ff_hot)
     - at least 15 mV
     - 176.5 / 140.0 mV
   * - Detector rise, 10 mismatch samples at tt
     - as above
     - 131.4 mV (worst)
     -
     - at least 15 mV
     - 149.4 mV

Test modes
----------

A 4-bit word is shifted in MSB first on rising SCK while SLE is low. A rising
SCK with SLE high loads its decode into the mode register and does not shift,
so the mode lines change on that edge alone. RSTN low returns to normal mode.
SEL[3] opens the DET gate of the mux, SEL[2] VB1, SEL[1] VB2 and SEL[0] VBD,
and a SEL line is held low while any other select flop is set.

.. list-table::
   :header-rows: 1

   * - Word [3:0]
     - Mode
     - PD
     - DET_EN
     - SEL[3:0]
     - ATEST carries
   * - xx00
     - normal
     - 0
     - 0
     - 0000
     - nothing
   * - xx01
     - detector
     - 0
     - 1
     - 1000
     - DET
   * - 0010
     - bias monitor
     - 0
     - 0
     - 0100
     - VB1
   * - 0110
     - bias monitor
     - 0
     - 0
     - 0010
     - VB2
   * - 1010
     - bias monitor
     - 0
     - 1
     - 0001
     - VBD
   * - 1110
     - bias monitor
     - 0
     - 0
     - 0000
     - nothing
   * - xx11
     - power-down
     - 1
     - 0
     - 0000
     - nothing

Tester procedure
----------------

The tester drives the part at DC and with one CW tone. Set it up as follows:

- VDD at 1.8 V, decoupled at the pin, IREF sourcing 10 uA, RFIN from a
  50 ohm source, RFOUT into 50 ohm, ATEST into the tester's DC input
  (1 Mohm and 10 pF at most).
- Serial port at 25 MHz or slower, SDI and SLE changing at least 10 ns away
  from the rising SCK edges.

Then run the modes in this order, each entered by shifting its word and one
latch edge, and read each value once it has settled (1.1 us after the latch
edge or after a change of the tone is enough for ATEST).

1. Ramp VDD with RSTN held low, then release RSTN. The part is in normal
   mode: check the supply current.
2. Detector mode (0001). Apply 2.44 GHz at -30 dBm, read ATEST, then raise
   the tone to -20 dBm and read ATEST again. The rise must be at least
   15 mV.
3. Tone off. Bias monitor VB1 (0010), VB2 (0110) and VBD (1010), reading
   ATEST in each.
4. Power-down (0011): check the supply current.

The DC windows below are the spread of the five corners and, for the
detector, of the ten mismatch samples at tt, all on the extracted core in the
CI run, with a margin of 10 % of the value on each side. The mismatch runs
at ss_hot and ff_hot (make mismatch, doc/corners.rst) were made on the
schematic and have not been rerun on the extraction.

.. list-table::
   :header-rows: 1

   * - Step
     - Quantity
     - tt
     - Spread
     - Window
   * - 1
     - supply current, normal
     - 8.30 mA
     - 9.21 mA at ff_hot, other corners not run
     - 7.5 to 10.2 mA
   * - 2
     - ATEST at -30 dBm
     - 420 mV
     - 392 to 467 mV over the corners, 326 to 593 mV over the samples
     - 293 to 653 mV
   * - 2
     - ATEST rise, -30 to -20 dBm
     - 147.9 mV
     - 116.5 to 197.4 mV
     - at least 15 mV
   * - 3
     - VB1
     - 0.738 V
     - 0.680 to 0.801 V
     - 0.61 to 0.88 V
   * - 3
     - VB2
     - 1.064 V
     - 1.007 to 1.130 V
     - 0.91 to 1.24 V
   * - 3
     - VBD
     - 0.749 V
     - 0.677 to 0.816 V
     - 0.61 to 0.90 V
   * - 4
     - supply current, power-down
     -
     - 0.12 uA at ff_hot
     - at most 10 uA

ATEST at -30 dBm spreads widely over the samples because the offset between
the detector device and its bias twin sets the standing current into the
load; the rise, which the tester judges, moves far less. VBD was not run over
the mismatch samples, so its window has only the 10 % margin for the
offset of its mirror.
