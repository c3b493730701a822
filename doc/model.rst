Chain model
===========

The real-number model (model/nahla_chain.sv) describes the receive chain at
2.44 GHz with a handful of equations whose parameters come from block runs
of the extracted core at the same corner. It serves the records that are too
long for a transistor transient, the two-tone IIP3 above all, and it is held
to the transistors on S21 by the row model_s21.

Blocks
------

The chain is cut at G1, the gate pin of M1, into two blocks:

* the input network, from RFIN to G1: the pad, L_ESD, C_ESD, L_G and the
  hand estimates of wiring and gate poly resistance,
* the amplifier, from G1 to RFOUT: stage 1 (M1, M2, L_S, L_D1), C12,
  stage 2 (M3, M4, L_D2) and the output match.

The cut lies at G1 and not between the stages, because the cascode bias VC
is shared by M2 and M4 and couples the stages by about 0.5 dB of gain. A cut
at D1 left that path out of both block runs and missed the row
(doc/failures/16-model-cut-at-d1.rst).

Equations
---------

The model's input is the source EMF v_s behind 50 ohm (R0), so a tone of
available power P has an amplitude of sqrt(8 R0 P).

========================  ==========================================================
Quantity                  Equation
========================  ==========================================================
G1                        v_g1 = \|H Z_amp / (Z_th + Z_amp)\| v_s
D1                        v_d1 = V_sat1 tanh(A_1 v_g1 / V_sat1)
RFOUT                     v_out = V_sat2 tanh(A_2 v_d1 / V_sat2)
S21                       2 \|H Z_amp / (Z_th + Z_amp)\| A_1 A_2
Noise factor (Friis)      F = 1 + N_in / kT0 + N_amp / (kT0 G_av), G_av = \|H\|^2 R0 / Re(Z_th)
Detector                  V_ATEST = V_0 + S P / (1 + P / P_sat)
Detector power            dP/dt = (v_out^2 / R0 - P) / tau
========================  ==========================================================

Here H is the input network's open-circuit voltage at G1 per volt of EMF and
Z_th its output impedance, both from a 50 ohm source. Z_amp is the
amplifier's input impedance with RFOUT into 50 ohm. The noise terms are
input-referred available noise powers in W/Hz, and T0 is 290 K. The input
network is passive and linear (coils, MIM and pad capacitors), so it has no
compression term.

Parameters
----------

The model bench (model/run_model.py, bench model in signoff/nahla.toml)
writes its own decks at each corner. They include the corner's header and
netlist from signoff (the extracted core and the rail clamp) and
nahla_top's coils, pad and resistance estimates, which are read from
spice/nahla_top.spice and cut at G1 there. Every block run has the RF
benches' VSS return of 0.2 nH and 0.1 ohm, the 10 uA reference and the mode
lines at their levels after reset.

=====================  ============================================================
Parameter              Run
=====================  ============================================================
H, Z_th                .sp of the input network, ports at RFIN and G1, the core's
                       G1 grounded at RF
Z_amp                  .sp of the amplifier, ports at G1 (DC-blocked) and RFOUT
A_1, A_2               .ac of the amplifier from a source of impedance Z_th,
                       RFOUT into 50 ohm: V(D1)/V(G1) and S21 of the amplifier
                       over A_1
N_in                   .noise of the input network from a noiseless 50 ohm source,
                       G1 open
N_amp                  .noise of the amplifier from a noiseless source of
                       impedance Z_th, RFOUT into a noiseless 50 ohm
V_sat1, V_sat2         transient of the amplifier from Z_th at -50, -40, -30, -25,
                       -20, -16 and -12 dBm referred to RFIN, 12 ns a step
V_0, S, P_sat, tau     transient of the whole chain in detector mode (DET_EN and
                       SEL3 held high through 1 kohm) at no RF, -30, -25 and
                       -20 dBm, 160 ns a step, RFOUT into 50 ohm
=====================  ============================================================

Each knee is fitted to its stage's gain compression against the lowest step,
through the fundamental of tanh over a sine, so the small-signal gain stays
that of the .ac run. The detector's transfer is fitted to ATEST against the
power at RFOUT (all of its tone and harmonics into 50 ohm), and tau is the
time ATEST takes to cover 63 % of its first step. ATEST is loaded by the
tester's 1 Mohm without its 10 pF in that run, because the 10 pF changes
only how long the level takes to settle.

The same command runs the whole chain through .sp and .noise, so the
transistors' S21, noise figure and detector rise are printed beside the
model's.

Testbench
---------

model/nahla_chain_tb.sv drives the model with 8000 samples of 25 ps, so a
200 ns record puts 2.440 and 2.445 GHz and their third-order products on
whole bins. It prints S21 from a -70 dBm tone, IIP3 from two -50 dBm tones
(the worse of the two third-order products) in both tone orders, the noise
figure from Friis' formula, and ATEST after -30 and -20 dBm tones that last
ten detector time constants.

Results
-------

From ``signoff sim signoff/nahla.toml model --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`` on commit d90e3d6, on the extracted
core; the model bench of the fresh-clone CI run of ba8dce8 printed the same
figures to the last digit shown. The model takes about 65 s of CPU a corner,
37 s of it in the detector's transient.

=======  ==========  ==========  ==========  ========  ========  ==============  ==============
Corner   S21 error   Model S21   Chain S21   Model NF  Chain NF  Model det rise  Chain det rise
=======  ==========  ==========  ==========  ========  ========  ==============  ==============
tt       0.12 dB     18.75 dB    18.87 dB    3.43 dB   3.39 dB   187.6 mV        146.0 mV
ss_hot   0.08 dB     17.89 dB    17.97 dB    4.36 dB   4.34 dB   163.1 mV        121.9 mV
ss_cold  0.10 dB     19.53 dB    19.63 dB    2.79 dB   2.77 dB   249.0 mV        185.0 mV
ff_cold  0.29 dB     19.15 dB    19.44 dB    2.44 dB   2.39 dB   242.3 mV        197.3 mV
ff_hot   0.19 dB     16.66 dB    16.85 dB    4.08 dB   4.01 dB   132.9 mV        115.6 mV
=======  ==========  ==========  ==========  ========  ========  ==============  ==============

IIP3 from the model is -19.1 dBm at tt and -20.0 dBm at worst (ss_cold),
against the specification's stretch goal of at least -10 dBm. Stage 1
already loses 0.45 dB at -30 dBm, and both stages are near 1 dB of
compression at -25 dBm.

Limits of the model
-------------------

The model leaves out:

* any coupling between the input network and the amplifier other than
  through G1, such as the shared VSS return (the remaining S21 error, up to
  0.29 dB at ff_cold),
* phase, since every gain is a magnitude, and memory, since the stages are
  memoryless. AM-PM conversion and bias that drifts under a large signal
  are not modelled,
* the shape of each stage's compression beyond one knee. A tanh fits
  stage 1 to 0.4 to 0.8 dB rms and stage 2 to 0.1 to 0.3 dB rms, and at
  -20 dBm the model compresses less than the transistors. That is why its
  detector rise reads 17 to 64 mV high,
* noise in the time domain. The noise figure comes from Friis' formula
  alone, and the two-tone records are noiseless,
* the frequency response. Every parameter is taken at 2.44 GHz.
