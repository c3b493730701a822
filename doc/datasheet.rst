NAHLA datasheet
===============

NAHLA is a 2.44 GHz low-noise amplifier macro on SKY130 for the receive path
of a low-energy radio, with an LC ESD network at its input that is part of the
match. It runs from 1.7 to 1.9 V over -40 to 85 C and draws about 9.6 mA.
A serial test port switches it between normal, detector, bias-monitor and
power-down modes, and ATEST gives a tester a DC view of the chip.

Every figure here comes from the fresh-clone run of .ci/run on commit
02e7702 (959 s on 8 cores, SIGNOFF PASS for signoff/nahla.toml and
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
     - the return of L_ESD and L_S alone, down-bonded to the paddle apart from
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
(2.1 nH) from RFIN to VSS_IN, L_G (0.96 nH) from ESD_OUT to G1, L_S
(0.56 nH) from S1 to VSS_IN, L_D1 (5.95 nH) from VDD to D1, L_D2 (5.5 nH)
from VDD to D2 and L_OUT (12.8 nH) from RFOUT to VSS. Every figure assumes a Q of 12 at
2.44 GHz for each of them, modelled as a series resistance, and a pad of
100 fF on RFIN and on RFOUT. L_ESD and L_S return to VSS_IN on a metal strap
of their own; the two grounds meet only off the die, at the paddle. The wiring resistance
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
     - 0.25 to 2 nH
   * - VSS
     - 0.3 nH and 0.1 ohm to the paddle (several down-bonds)
     - 0.2 to 0.4 nH
   * - VSS_IN
     - 0.5 nH and 0.1 ohm to the paddle
     - 0.35 to 0.65 nH
   * - VSS to VSS_IN
     - coupling k = 0.3 (the down-bonds run side by side)
     - 0.1 to 0.4
   * - Paddle
     - 0.05 nH from the paddle to board ground, shared by VSS and VSS_IN
     - 0 to 0.1 nH
   * - RFIN, RFOUT
     - 50 ohm source and load on board ground
     -

Each range holds with the other connections at their defaults, from make
package-sweep on b58e416 (doc/package_sweep.rst, a sweep outside CI). The
macro stays stable (mu at least 1.09) over the whole swept window, up to
0.6 nH of VSS, k 0 to 0.5, 0.2 nH of paddle path and every bond at 1.5
times its default together; beyond the ranges above a longer ground path
adds gain at the slow corners, which takes the input IP3 at ss_cold under
-10 dBm, and the output match drifts. The integrator matches its own bond
wires on RFIN and RFOUT.

The macro protects RFIN and RFOUT itself: a 2 kV human-body-model zap on
RFIN goes through L_ESD, and one on RFOUT through L_OUT; there only the
plates of C_OUT and of the detector's coupling capacitor C1 see the pin's
voltage, and MP_RFG clamps the detector's gate. A zap from either pin to
VDD, with VSS and VSS_IN floating, returns through VSS, the rail clamp and
the VDD bond, and leaves at most 3.04 V on any thin-oxide device (the
detector's switch at ss_hot). IREF, ATEST and the serial port take their protection from the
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
     - 14.20 dB
     - 11.53 dB (ff_hot)
     - at least 11 dB
     - 0.53 dB
   * - S21, least in band
     - 2.40 to 2.48 GHz
     - 14.00 dB
     - 11.38 dB (ff_hot)
     - at least 11 dB (the project's)
     - 0.38 dB
   * - S21 at the low supply
     - 2.44 GHz, fast transistors, low resistors and capacitors, 85 C, 1.7 V (signoff sim on 4bc95eb)
     - 
     - 10.96 dB (missed)
     - at least 11 dB
     - -0.04 dB
   * - S21, least in band, at the low supply
     - 2.40 to 2.48 GHz, the point above (signoff sim on 4bc95eb)
     - 
     - 10.85 dB (missed)
     - at least 11 dB (the project's)
     - -0.15 dB
   * - S21 peak over the band's least
     - 0.1 to 10 GHz
     - 0.25 dB
     - 1.29 dB (ss_hot)
     - at most 1.5 dB (the project's)
     - 0.21 dB
   * - Rejection
     - S21 at 2.44 GHz less S21 at 1.90 GHz
     - 6.65 dB
     - 5.64 dB (ss_cold)
     - at least 3 dB (the project's)
     - 2.64 dB
   * - Noise figure
     - 2.44 GHz, source at 290 K
     - 3.53 dB
     - 4.53 dB (ss_hot)
     - at most 5.0 dB
     - 0.47 dB
   * - Noise figure, worst in band
     - 2.40 to 2.48 GHz
     - 3.57 dB
     - 4.64 dB (ss_hot)
     - at most 5.0 dB (the project's)
     - 0.36 dB
   * - S11
     - 2.40 to 2.48 GHz
     - -21.4 dB
     - -12.1 dB (ff_cold)
     - at most -10 dB
     - 2.1 dB
   * - S22
     - 2.40 to 2.48 GHz
     - -16.6 dB
     - -11.4 dB (ff_cold)
     - at most -10 dB (the project's)
     - 1.4 dB
   * - Stability factor mu
     - 0.1 to 10 GHz
     - 1.20
     - 1.15 (ss_hot)
     - above 1
     - 0.15
   * - Stability factor mu, heavy package
     - 0.1 to 10 GHz
     - 1.27
     - 1.22 (ss_cold)
     - above 1 (the project's)
     - 0.22
   * - S11, heavy package
     - 2.40 to 2.48 GHz
     - -14.5 dB
     - -10.2 dB (ss_cold)
     - at most -10 dB (the project's)
     - 0.2 dB
   * - Input IP3
     - two tones at 2.440 and 2.445 GHz, -40 dBm each, transient of the whole macro
     - -7.82 dBm
     - -9.63 dBm (ss_cold)
     - at least -10 dBm (the project's)
     - 0.37 dBm
   * - Input IP3, in band
     - least of the pairs at 2.400, 2.440 and 2.475 GHz
     - -7.82 dBm
     - -9.94 dBm (ss_cold)
     - at least -10 dBm (the project's)
     - 0.06 dBm
   * - Input IP3, below the band
     - two tones at 1.900 and 1.905 GHz
     - 0.48 dBm
     - -1.82 dBm (ss_cold)
     - at least -10 dBm (the project's)
     - 8.18 dBm
   * - Input IP3 (model)
     - two tones at 2.440 and 2.445 GHz, from the chain model
     - -7.90 dBm
     - -9.64 dBm (ss_cold)
     - at least -10 dBm (stretch)
     - 0.36 dBm
   * - Transient gain
     - -30 dBm at 2.44 GHz, whole circuit with the controller
     - 14.14 dB
     - 11.52 dB (ff_hot)
     - at least 11 dB
     - 0.52 dB
   * - Supply current
     - normal mode
     - 9.56 mA
     - 10.81 mA (ff_hot)
     - at most 11 mA at tt, 11 mA at every corner (the project's)
     - 0.19 mA
   * - Supply current
     - power-down
     - 
     - 0.50 uA (ff_hot)
     - at most 10 uA at ff_hot (stretch)
     - 9.50 uA
   * - Saturation margin, least device
     - normal mode
     - 204.7 mV
     - 83.4 mV (ss_hot)
     - at least 50 mV (the project's)
     - 33.4 mV
   * - HBM gate-source peak, RFIN to VSS
     - 2 kV, either polarity, unpowered
     - 1.84 V
     - 1.93 V (ss_hot)
     - at most 3.5 V
     - 1.57 V
   * - HBM, RFIN to VDD, M2 drain to source (the worst device)
     - 2 kV, either polarity, unpowered, VSS and VSS_IN floating
     - 2.59 V
     - 2.77 V (ss_hot)
     - at most 3.5 V (the project's)
     - 0.73 V
   * - HBM, RFOUT to VSS, detector gate to source (the worst device)
     - 2 kV, either polarity, unpowered
     - 2.82 V
     - 2.89 V (ss_cold)
     - at most 3.5 V (the project's)
     - 0.61 V
   * - HBM, RFOUT to VDD, detector switch drain to gate (the worst device)
     - 2 kV, either polarity, unpowered, VSS and VSS_IN floating
     - 2.86 V
     - 3.04 V (ss_hot)
     - at most 3.5 V (the project's)
     - 0.46 V
   * - Detector rise
     - -30 to -20 dBm at 2.44 GHz
     - 182.5 mV
     - 95.1 mV (ff_hot)
     - at least 15 mV
     - 80.1 mV
   * - Detector rise, 10 mismatch samples
     - as above, at tt
     - 
     - 141.2 mV (tt sample 2)
     - at least 15 mV
     - 126.2 mV
   * - Detector device fT
     - at the operating point (schematic, det_block bench)
     - 11.4 GHz
     - 10.0 GHz (ss_hot)
     - at least 7.32 GHz (the project's)
     - 2.7 GHz
   * - Bias monitor error
     - ATEST against VB1, VB2 and VBD
     - 0.59 mV
     - 2.42 mV (ss_cold)
     - at most 5 mV (the project's)
     - 2.58 mV
   * - Model against transistors
     - S21 at 2.44 GHz
     - 0.039 dB
     - 0.050 dB (ss_cold)
     - at most 0.5 dB
     - 0.450 dB
   * - Model against transistors
     - input IP3
     - 0.08 dB
     - 0.09 dB (ff_cold)
     - at most 1 dB (the project's)
     - 0.91 dB

Every mode line was right after every latch edge in all five transient
benches at every corner they run, and the controller's bench, its reset test
and its search for states that open two mux gates found nothing. The gain
falls with temperature, because the stage currents come from the fixed
IREF, so the gain rows are tightest at ff_hot and the input IP3 rows at
ss_cold, the corner of the most gain (doc/failures/34-gain-spread-over-corners.rst).
The heavy package has every bond at 1.5 times its default, k 0.5 and a
0.2 nH paddle path.

S21 misses 11 dB with fast transistors and low passives at the low supply
and high temperature: at 1.7 V and 85 C it is 10.96 dB at 2.44 GHz and
10.85 dB at least over the band (signoff sim on 4bc95eb, the circuit of
the run above), against 11.53 and 11.38 dB at 1.9 V. The stage currents
fall with the supply there, and the cascodes' output resistance with it
(doc/failures/35-s21-at-the-low-supply.rst).

Curves
------

.. image:: sparams.png

S21 (solid), S11 (dashed) and S22 (dotted) from 0.1 to 10 GHz with the band
shaded, the same near the band, and mu from 0.1 to 10 GHz, at the five
corners, from the sp bench of the CI run of 02e7702 (make plots). Stage 1's
tank is centred on the band at tt, and the kit's MIM corners move it, so
S21 peaks between 2.33 GHz (the slow corners, whose capacitors are high)
and 2.52 GHz (ff_cold), at most 1.29 dB above the band's least figure.

.. image:: nf.png

Noise figure and gain from 2.0 to 2.9 GHz at the five corners, from make
nf-sweep on b58e416, the same circuit (doc/curves.rst). Over the band the
noise figure moves by at most 0.20 dB (ss_hot); it passes 5 dB at ss_hot
below 2.01 GHz and above 2.58 GHz.

.. image:: detector.png

ATEST in detector mode against RF input power at 2.44 GHz at tt, and RFOUT
beside it, from make det-sweep on b58e416, the same circuit
(doc/curves.rst). RFOUT's peak-to-peak swing, harmonics included, stays
within 1 dB of its small-signal gain up to about -15 dBm. The gain of the
2.44 GHz tone itself falls by 1 dB at a lower input level, which is not
stated here.

.. image:: layout.png

The drawn core (make picture on b8d1060, doc/layout.rst).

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
each side. The samples are the ten at tt in the CI run of 02e7702 (the detector and the
bias monitor) and, for the detector, the ten each at ss_hot and ff_hot of
make mismatch on b58e416 (doc/corners.rst), the same circuit and core.

.. list-table::
   :header-rows: 1

   * - Step
     - Quantity
     - tt
     - Spread
     - Window
   * - 1
     - supply current, normal
     - 9.56 mA
     - 8.59 (ss_cold) to 10.81 mA (ff_hot)
     - 7.7 to 11.9 mA
   * - 2
     - ATEST at -30 dBm
     - 408 mV
     - 359 to 475 mV over the corners, 262 to 534 mV over the samples
     - 236 to 587 mV
   * - 2
     - ATEST rise, -30 to -20 dBm
     - 182.5 mV
     - 80.9 (ff_hot sample) to 268.4 mV (ss_cold)
     - at least 15 mV
   * - 3
     - VB1
     - 0.733 V
     - 0.674 to 0.797 V over the corners, 0.722 to 0.748 V over the samples
     - 0.61 to 0.88 V
   * - 3
     - VB2
     - 0.938 V
     - 0.879 to 0.998 V over the corners, 0.905 to 0.981 V over the samples
     - 0.79 to 1.10 V
   * - 3
     - VBD
     - 0.752 V
     - 0.683 to 0.816 V over the corners, 0.728 to 0.762 V over the samples
     - 0.61 to 0.90 V
   * - 4
     - supply current, power-down
     -
     - 0.50 uA at ff_hot, the leakiest corner (the only one run)
     - at most 10 uA

ATEST at -30 dBm spreads widely over the samples because the offset between
the detector device and its bias twin sets the standing current into the
load; the rise, which the tester judges, moves far less.
