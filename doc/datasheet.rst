NAHLA datasheet
===============

NAHLA is a 2.44 GHz low-noise amplifier macro on SKY130 for the receive path
of a low-energy radio, with an LC ESD network at its input that is part of the
match. It runs from 1.7 to 1.9 V over -40 to 85 C and draws about 9.9 mA.
A serial test port switches it between normal, detector, bias-monitor and
power-down modes, and ATEST gives a tester a DC view of the chip.

Every figure here comes from the fresh-clone run of .ci/run on commit
f285480 (1589 s on 8 cores, SIGNOFF PASS for signoff/nahla.toml and
signoff/nahla_core.toml), unless a line names another run. The RF and
transient figures are simulated on the C-only extraction of the drawn core,
with the pad, the coils and the rail clamp (a schematic) around it. The
model's figures come from the chain model, whose parameters are block runs
of that extraction at the same corner, and the controller's slack from its
routed layout.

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
     - RF output, matched to 50 ohm. L_OUT ties it to VSS at DC, so it sits
       at 0 V and must not be driven with a DC voltage. It must see 50 ohm
       in every mode, including on the tester.
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V; VSS is the ground of every block but the input loop
   * - VSS_IN
     - ground
     - the return of L_ESD and L_S alone, bonded to the board apart from
       VSS, with no substrate tap on the die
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

The six coils are outside the drawn core and connect to its pins: L_ESD
(1.8 nH) from RFIN to VSS_IN, L_G (1.8 nH) from ESD_OUT to G1, L_S (0.4 nH)
from S1 to VSS_IN, L_D1 (9 nH) from VDD to D1, L_D2 (3.5 nH) from VDD to D2
and L_OUT (6 nH) from RFOUT to VSS. Every figure assumes a Q of 12 at
2.44 GHz for each of them, modelled as a series resistance, and a pad of
100 fF on RFIN and on RFOUT. L_ESD and L_S return to VSS_IN on a metal strap
of their own; the two grounds meet only on the board. The wiring resistance
that the extraction leaves out (R_WIRE_IN 0.01 ohm, R_GPOLY 0.97 ohm,
R_SBUS 0.08 ohm) is worked out from the drawn geometry and included. The
drawn core is 584 by 269 um (doc/layout.rst).

Every figure holds in this package, which every bench carries:

.. list-table::
   :header-rows: 1

   * - Connection
     - Default
     - Range in which every row holds (make package-sweep)
   * - VDD
     - 1.0 nH and 0.1 ohm from a board supply decoupled to board ground
     - 0 to 2 nH
   * - VSS
     - 0.3 nH and 0.1 ohm to board ground (several down-bonds)
     - 0.25 to 0.3 nH
   * - VSS_IN
     - 0.5 nH and 0.1 ohm to board ground
     - 0.25 to 0.5 nH
   * - RFIN, RFOUT
     - 50 ohm source and load on board ground
     -

The VSS connection is the tight one: C_DEC (147 pF on chip, half of it
damped by R_DAMP) ties VDD to VSS at RF, so the die floats on the VSS and
VDD bonds in parallel, and the output current returns through them. With
0.5 nH on VSS, mu falls to 0.93 at ss_cold and S11 to -8.9 dB
(doc/package_sweep.rst, a sweep outside CI). The integrator matches its own
bond wires on RFIN and RFOUT.

The macro protects RFIN and RFOUT itself: a 2 kV human-body-model zap on
RFIN goes through L_ESD, and one on RFOUT through L_OUT, which lifts RFOUT
to about 9.5 V; there only the plates of C_OUT and of the detector's
coupling capacitor C1 see that voltage, and MP_RFG clamps the detector's
gate. IREF, ATEST and the serial port take their protection from the
integrator's pad ring.

Hold RSTN low while VDD ramps. The select lines cannot open two mux gates in
any state of the mode flops, but PD and DET_EN power up at random. RFOUT must
see 50 ohm in every mode, on the tester too, because the detector rise and
the match are specified into that load. ATEST is specified into 1 Mohm and
10 pF.

Electrical characteristics
--------------------------

VDD = 1.8 V and 27 C (tt) unless the corner is named. The worst corner is the
worst of tt, ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -40 C), ff_cold (1.9 V,
-40 C) and ff_hot (1.9 V, 85 C), with the kit's resistors and capacitors high
at ss and low at ff.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - Worst corner
     - Limit
     - Margin
   * - S21
     - 2.44 GHz
     - 13.37 dB
     - 12.04 dB (ss_hot)
     - at least 11 dB
     - 1.04 dB
   * - Noise figure
     - 2.44 GHz, source at 290 K
     - 3.44 dB
     - 4.56 dB (ss_hot)
     - at most 5.0 dB
     - 0.44 dB
   * - S11
     - 2.40 to 2.48 GHz
     - -15.1 dB
     - -12.0 dB (ff_cold)
     - at most -10 dB
     - 2.0 dB
   * - S22
     - 2.40 to 2.48 GHz
     - -18.3 dB
     - -14.2 dB (ff_hot)
     - at most -10 dB (the project's)
     - 4.2 dB
   * - Stability factor mu
     - 0.1 to 10 GHz
     - 1.24
     - 1.17 (ss_hot)
     - above 1
     - 0.17
   * - Input IP3
     - two tones at 2.440 and 2.445 GHz, -40 dBm each, transient of the whole macro
     - -7.12 dBm
     - -9.80 dBm (ff_cold)
     - at least -10 dBm (the project's)
     - 0.20 dB
   * - Input IP3 (model)
     - as above, from the chain model
     - -7.73 dBm
     - -10.26 dBm (ff_cold)
     - at least -10 dBm (stretch)
     - not met, 0.26 dB short
   * - Transient gain
     - -30 dBm at 2.44 GHz, whole circuit with the controller
     - 13.26 dB
     - 11.92 dB (ss_hot)
     - at least 11 dB
     - 0.92 dB
   * - Supply current
     - normal mode
     - 9.87 mA
     - 10.90 mA (ff_hot)
     - at most 11 mA at tt
     - 1.13 mA at tt
   * - Supply current
     - power-down
     -
     - 0.13 uA (ff_hot)
     - at most 10 uA at ff_hot (stretch)
     - 9.9 uA
   * - HBM gate-source peak, RFIN
     - 2 kV, either polarity, unpowered
     - 1.55 V
     - 1.62 V (ss_hot)
     - at most 3.5 V
     - 1.88 V
   * - HBM peak on any thin-oxide device, RFOUT
     - 2 kV, either polarity, unpowered
     - 1.85 V (detector gate to source)
     - 1.89 V (ss_cold)
     - at most 3.5 V (the project's)
     - 1.61 V
   * - Detector rise
     - -30 to -20 dBm at 2.44 GHz
     - 141.4 mV
     - 97.7 mV (ss_hot)
     - at least 15 mV
     - 82.7 mV
   * - Detector rise, 10 mismatch samples
     - as above, at tt
     - 122.7 mV (worst)
     -
     - at least 15 mV
     - 107.7 mV
   * - Detector device fT, and its bias twin
     - at the operating point (schematic, det_block bench)
     - 11.4, 10.2 GHz
     - 10.0, 9.5 GHz (ss_hot)
     - at least 7.32 GHz (the project's)
     - 2.2 GHz
   * - Bias monitor error
     - ATEST against VB1, VB2 and VBD
     - 0.66 mV
     - 2.40 mV (ss_cold)
     - at most 5 mV (the project's)
     - 2.6 mV
   * - Model against transistors
     - S21 at 2.44 GHz
     - 0.011 dB
     - 0.016 dB (ff_cold)
     - at most 0.5 dB
     - 0.48 dB
   * - Model against transistors
     - input IP3
     - 0.61 dB
     - 0.70 dB (ss_hot)
     - at most 1 dB (the project's)
     - 0.30 dB
   * - Controller slack
     - setup and hold, slow and fast corners, 5 % derate, SCK at 50 MHz
     - 0.110 ns (hold, fast corner)
     -
     - at least 0 ns
     - 0.110 ns
   * - Controller routing
     - DRC violations and unrouted nets
     - 0
     -
     - 0
     -

Every mode line was right after every latch edge in all five transient
benches at every corner they run, and the controller's bench, its reset test
and its search for states that open two mux gates found nothing. The
model's input IP3 stays 0.26 dB short of its stretch goal at ff_cold, where
the transistors' two-tone run meets it; the model adds the stages'
third-order terms in phase and reads 0.46 to 0.70 dB low (doc/model.rst,
doc/failures/26-gain-against-iip3.rst).

Curves
------

.. image:: sparams.png

S21, S11 and S22 from 2.0 to 2.9 GHz and mu from 0.1 to 10 GHz at the five
corners, from the sp bench of the CI run of f285480 (make plots). Stage 1's
tank is tuned below the band so that the input IP3 holds at ff_cold
(doc/failures/26-gain-against-iip3.rst): S21 peaks near 2.0 to 2.1 GHz and
falls by about 1.4 dB across the band, and the figures above are taken at
2.44 GHz.

.. image:: nf.png

Noise figure and gain from 2.0 to 2.9 GHz at the five corners, from make
nf-sweep on 321ab95, the same circuit (doc/curves.rst). The noise figure is specified at
2.44 GHz; it rises above 5 dB at the slow and fast hot corners well outside
the band.

.. image:: detector.png

ATEST in detector mode against RF input power at 2.44 GHz at tt, and RFOUT
beside it, from make det-sweep on 71f4c2a, the same circuit (doc/curves.rst).

.. image:: layout.png

The drawn core (make picture on f285480, doc/layout.rst).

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
  from the rising SCK edges. Each word below is shifted MSB first with SLE
  low, then loaded by one rising SCK with SLE high.

Run the modes in this order and read each value once it has settled (1.1 us
after the latch edge or after a change of the tone is enough for ATEST):

1. Ramp VDD with RSTN held low, then release RSTN. The part is in normal
   mode: read the supply current.
2. Detector mode, word 0001. Apply 2.44 GHz at -30 dBm and read ATEST, then
   raise the tone to -20 dBm and read ATEST again. The rise must be at least
   15 mV.
3. Tone off. Bias monitor with the words 0010 (VB1), 0110 (VB2) and 1010
   (VBD), reading ATEST after each.
4. Power-down, word 0011: read the supply current.

The DC windows below are the spread of the five corners and of the mismatch
samples, all on the extracted core, with a margin of 10 % of the value on
each side. The samples are the ten at tt in the CI run (the detector and the
bias monitor) and, for the detector, the ten each at ss_hot and ff_hot of
make mismatch on 321ab95 (doc/corners.rst), the same circuit and core.

.. list-table::
   :header-rows: 1

   * - Step
     - Quantity
     - tt
     - Spread
     - Window
   * - 1
     - supply current, normal
     - 9.87 mA
     - 9.12 (ss_cold) to 10.90 mA (ff_hot)
     - 8.2 to 12.0 mA
   * - 2
     - ATEST at -30 dBm
     - 385 mV
     - 338 to 448 mV over the corners, 316 to 530 mV over the samples
     - 285 to 583 mV
   * - 2
     - ATEST rise, -30 to -20 dBm
     - 141.4 mV
     - 86.0 (ss_hot sample) to 240.1 mV (ff_cold)
     - at least 15 mV
   * - 3
     - VB1
     - 0.738 V
     - 0.680 to 0.801 V over the corners, 0.731 to 0.746 V over the samples
     - 0.61 to 0.88 V
   * - 3
     - VB2
     - 1.046 V
     - 0.969 to 1.119 V over the corners, 1.019 to 1.071 V over the samples
     - 0.87 to 1.23 V
   * - 3
     - VBD
     - 0.748 V
     - 0.677 to 0.815 V over the corners, 0.730 to 0.751 V over the samples
     - 0.61 to 0.90 V
   * - 4
     - supply current, power-down
     -
     - 0.13 uA at ff_hot, the leakiest corner (the only one run)
     - at most 10 uA

ATEST at -30 dBm spreads widely over the samples because the offset between
the detector device and its bias twin sets the standing current into the
load; the rise, which the tester judges, moves far less.
