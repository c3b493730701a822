NAHLA datasheet
===============

NAHLA is a 2.44 GHz low-noise amplifier macro on SKY130 for the receive path
of a low-energy radio, with an LC ESD network at its input that is part of the
match. It runs from 1.7 to 1.9 V over -40 to 85 C and draws about 8.3 mA.
A serial test port switches it between normal, detector, bias-monitor and
power-down modes, and ATEST gives a tester a DC view of the chip.

Every figure here is from the schematic, in the sign-off run named in the
README, unless a line says otherwise. No layout has been drawn or extracted
yet.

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

The five coils (L_ESD 2.2 nH, L_G 2.0 nH, L_S 0.45 nH, L_D1 8 nH, L_D2 7 nH)
are outside the drawn core. Each is a lumped model with the series resistance
that gives Q = 12 at 2.44 GHz.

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
   * - S21
     - 2.44 GHz
     - 19.8 dB
     - 17.6 dB
     - at least 11 dB
   * - Noise figure
     - 2.44 GHz, source at 290 K
     - 3.34 dB
     - 4.21 dB
     - at most 5.0 dB
   * - S11
     - 2.40 to 2.48 GHz
     - -21.8 dB
     - -14.2 dB
     - at most -10 dB
   * - S22
     - 2.40 to 2.48 GHz
     - -20.0 dB
     - -13.2 dB
     - at most -10 dB
   * - Stability factor mu
     - 0.1 to 10 GHz
     - 1.23
     - 1.19
     - above 1
   * - Supply current
     - normal mode
     - 8.34 mA
     -
     - at most 11 mA at tt
   * - Supply current
     - power-down
     -
     - 0.10 uA (ff_hot)
     - at most 10 uA at ff_hot (stretch)
   * - HBM gate-source peak
     - 2 kV, either polarity, unpowered
     - 1.41 V
     - 1.49 V
     - at most 3.5 V
   * - Detector rise
     - -30 to -20 dBm at 2.44 GHz
     - 43.1 mV
     - 29.9 mV
     - at least 15 mV

Test modes
----------

A 4-bit word is shifted in MSB first on rising SCK while SLE is low. A rising
SCK with SLE high loads its decode into the mode register and does not shift,
so the mode lines change on that edge alone. RSTN low returns to normal mode.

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

- VDD at 1.8 V, IREF sourcing 10 uA, RFIN from a 50 ohm source, RFOUT into
  50 ohm, ATEST into the tester's DC input (1 Mohm and 10 pF at most).
- Serial port at 25 MHz or slower, SDI and SLE changing at least 10 ns away
  from the rising SCK edges.

Then run the modes in this order, each entered by shifting its word and one
latch edge, and read each value once it has settled (1.1 us after the latch
edge or after a change of the tone is enough for ATEST).

1. Pulse RSTN low. The part is in normal mode: check the supply current.
2. Detector mode (0001). Apply 2.44 GHz at -30 dBm, read ATEST, then raise
   the tone to -20 dBm and read ATEST again. The rise must be at least
   15 mV.
3. Tone off. Bias monitor VB1 (0010), VB2 (0110) and VBD (1010), reading
   ATEST in each.
4. Power-down (0011): check the supply current.

The DC windows below are the corner spread of the schematic runs with a
margin of 10 % of the value on each side. They are a first set and will be
narrowed on extracted figures.

.. list-table::
   :header-rows: 1

   * - Step
     - Quantity
     - tt
     - Corner spread
     - Window
   * - 1
     - supply current, normal
     - 8.34 mA
     - 9.12 mA at ff_hot, other corners not run
     - 7.5 to 10.0 mA
   * - 2
     - ATEST at -30 dBm
     - 306 mV
     - 274 to 336 mV
     - 247 to 370 mV
   * - 2
     - ATEST rise, -30 to -20 dBm
     - 43.1 mV
     - 29.9 to 55.6 mV
     - at least 15 mV
   * - 3
     - VB1
     - 0.738 V
     - 0.681 to 0.801 V
     - 0.61 to 0.88 V
   * - 3
     - VB2
     - 1.064 V
     - 1.008 to 1.131 V
     - 0.91 to 1.24 V
   * - 3
     - VBD
     - 0.778 V
     - 0.748 to 0.813 V
     - 0.67 to 0.89 V
   * - 4
     - supply current, power-down
     - 0.01 uA
     - up to 0.10 uA (ff_hot)
     - at most 10 uA
