Chain model
===========

The real-number model (model/nahla_chain.sv) describes the receive chain at
2.44 GHz with a handful of equations whose parameters come from block runs
of the extracted core at the same corner. It gives the row iip3 its figure,
and it is held to the transistors by two rows: model_s21 on S21 and
iip3_model_error on the two-tone IIP3.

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
D1                        v_d1 = A_1 x_1 tanh(v_g1 / x_1)
RFOUT                     v_out = A_2 x_2 tanh(v_d1 / x_2)
Stage knees               x_1 = 1 / sqrt(3 c_1), x_2 = 1 / sqrt(3 c_2)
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

For small signals a stage is A (v - c v^3), so c (in 1/V^2) is its
third-order term and sets its IIP3. A stage alone reaches its intercept at
an input amplitude of sqrt(4 / (3 c)), twice its knee. Referred to G1 the
amplifier's term is c_1 + A_1^2 c_2, because the model adds the two stages
in phase. For example, c_1 = 714 and c_2 = 1.67 at tt give x_1 = 21.6 mV
and x_2 = 446 mV, and with A_1 = 20.1 the two stages contribute about
equally. Well above its knee a stage limits at A x, as a tanh does.

Parameters
----------

The model bench (model/run_model.py, bench model in signoff/nahla.toml)
writes its own decks at each corner. They include the corner's header and
netlist from signoff (the extracted core and the rail clamp) and
nahla_top's coils, pad and resistance estimates, which are read from
spice/nahla_top.spice and cut at G1 there. Every block run has the package
of spice/package.spice at its default bonds, the 10 uA reference and the
mode lines at their levels after reset.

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
c_1, c_2               transient of the amplifier from Z_th, RFOUT into 50 ohm,
                       two tones at 2.440 and 2.445 GHz of -45 dBm each referred
                       to RFIN, 120 ns to settle and a 200 ns record read at
                       G1, D1 and RFOUT
V_0, S, P_sat, tau     transient of the whole chain in detector mode (DET_EN and
                       SEL3 held high through 1 kohm) at no RF, -30, -25 and
                       -20 dBm, 160 ns a step, RFOUT into 50 ohm
=====================  ============================================================

Each third-order product gives a stage's c as the product at the stage's
output over its gain and X_1^2 X_2* at its input (the tones' phasors X_1
and X_2), times -4/3. That is a complex number, and its phase is the
stage's AM-PM. The model takes the magnitude from the larger of the two
products, since the worse product sets IIP3. Stage 1 is read from G1 to D1
and keeps every product found at D1, including those that the gate's own
nonlinearity makes at G1, because the model's G1 is linear. Stage 2 is read
from D1 to RFOUT once the products that already reach D1 are taken off
RFOUT through the stage's gain (model/fit.py, cubic_terms).

A transient of the amplifier from Z_th at -50, -40, -30, -25, -20, -16 and
-12 dBm referred to RFIN, 12 ns a step, sets no parameter. It shows how far
each stage's tanh misses the single-tone compression at large signals
(stage1_knee_rms_db and stage2_knee_rms_db, against the lowest step), and a
tanh fitted to it alone gives the single-tone knees for comparison.

The detector's transfer is fitted to ATEST against the
power at RFOUT (all of its tone and harmonics into 50 ohm), and tau is the
time ATEST takes to cover 63 % of its first step. ATEST is loaded by the
tester's 1 Mohm without its 10 pF in that run, because the 10 pF changes
only how long the level takes to settle.

The same command runs the whole chain through .sp, .noise and a two-tone
transient set up as benches/twotone.sp does it (-30 dBm a tone, 120 ns to
settle, then a 200 ns record read by rf/twotone.py), so the transistors' S21,
noise figure, detector rise and IIP3 are printed beside the model's.

Testbench
---------

model/nahla_chain_tb.sv drives the model with 8000 samples of 25 ps, so a
200 ns record puts 2.440 and 2.445 GHz and their third-order products on
whole bins. It prints S21 from a -70 dBm tone, IIP3 from two tones at the
level given as +tone_dbm (the worse of the two third-order products) in
both tone orders, IIP3 from two -50 dBm tones as iip3_small_dbm, the noise
figure from Friis' formula, and ATEST after -30 and -20 dBm tones that last
ten detector time constants. The model bench gives -30 dBm, the level of
the transistors' two-tone run, so that both IIP3 figures come from the same
drive.

The model bench prints these figures:

============================  ============  ==============================================
Figure                        From          Meaning
============================  ============  ==============================================
iip3_dbm                      model         two tones of -30 dBm, row iip3
chain_iip3_dbm                transistors   whole chain, two tones of -30 dBm
iip3_err_db                   both          \|iip3_dbm - chain_iip3_dbm\|, row
                                            iip3_model_error
model_iip3_small_dbm          model         two tones of -50 dBm
chain_gain_db                 transistors   gain of the chain's two-tone run
model_s21_db, chain_s21_db    each          S21 at 2.44 GHz, and their difference
                                            s21_err_db (row model_s21)
model_nf_db, chain_nf_db      each          noise figure
model_det_rise_mv,            each          ATEST rise from -30 to -20 dBm
chain_det_rise_mv
stage1_c3, stage2_c3          transistors   third-order terms of the amplifier's
                                            two-tone run, 1/V^2
stage1_knee_mv,               model         x_1 and x_2
stage2_knee_mv
stage1_knee_rms_db,           both          each stage's tanh against the single-tone
stage2_knee_rms_db                          compression run
stage1_single_tone_knee_mv,   transistors   input knee of a tanh fitted to the
stage2_single_tone_knee_mv                  single-tone compression run
det_fit_rms_mv                both          detector law against its run
============================  ============  ==============================================

Results
-------

From ``signoff sim signoff/nahla.toml model twotone --corner tt,ss_hot -j 2``
on commit 234d352, on the extracted core in its package. The model bench
takes about 6 minutes of CPU a corner, of which each of the two two-tone
transients takes about 2.5 minutes and the detector's transient 0.7
minutes. The twotone bench read the same chain IIP3 as the model bench to
the last digit it prints, at both corners.

=======  ==========  ==========  =========  ===============  ==========  ==========
Corner   Model IIP3  Chain IIP3  IIP3 err   Model IIP3 at    Model S21   Chain S21
                                            -50 dBm
=======  ==========  ==========  =========  ===============  ==========  ==========
tt       -18.32 dBm  -19.07 dBm  0.75 dB    -19.77 dBm       16.16 dB    15.90 dB
ss_hot   -19.53 dBm  -18.73 dBm  0.80 dB    -21.51 dBm       14.50 dB    14.36 dB
=======  ==========  ==========  =========  ===============  ==========  ==========

=======  ========  ========  ==============  ==============  ============  ============
Corner   Model NF  Chain NF  Model det rise  Chain det rise  c_1 (1/V^2)   c_2 (1/V^2)
=======  ========  ========  ==============  ==============  ============  ============
tt       3.51 dB   3.40 dB   95.1 mV         100.7 mV        714           1.67
ss_hot   4.64 dB   4.21 dB   43.9 mV         71.6 mV         1128          3.17
=======  ========  ========  ==============  ==============  ============  ============

The row iip3_model_error is met at both corners, but the margin owes
something to the tone level. At -30 dBm a tone the chain is already
compressed (its two-tone gain is 13.97 dB at tt and 12.27 dB at ss_hot,
against an S21 of 15.90 and 14.36 dB), and the model's tanh stages are near
their knees. The model's IIP3 rises by 1.4 dB (tt) and 2.0 dB (ss_hot)
from -50 to -30 dBm a tone. We ran the chain's two-tone deck at other
levels as well (scratch runs through the model bench's functions, not
kept). It read -18.82 dBm at -50 dBm and -18.98 dBm at -45 dBm at tt, so
the transistors hardly move there, and -20.76 dBm at -45 dBm and -20.66 dBm
at -35 dBm at ss_hot, so between -35 and -30 dBm the chain's figure rises
by 2 dB. Against the chain's figure at -45 dBm the model's small-signal IIP3
reads 0.79 dB (tt) and 0.75 dB (ss_hot) low, which is the error of the block
runs and of the model's in-phase sum (see below). At -30 dBm the tanh's rise happens to carry the
model to within 0.8 dB of the chain at both corners, once from below and
once from above.

Limits of the model
-------------------

The model leaves out:

* any coupling between the input network and the amplifier other than
  through G1. L_ESD and L_S both return through the VSS_IN bond, so in the
  whole chain G1 swings 0.608 V per volt of EMF and D1 15.2 times G1 at tt,
  against 0.478 and 20.0 in the block runs. The product differs by only
  0.34 dB, and stage 2's own term is the same in both (1.67 1/V^2 at tt,
  3.24 against 3.17 at ss_hot). Stage 1's products referred to the EMF are
  19 % (tt) and 17 % (ss_hot) larger in the block run, though. With the
  higher gain in front of D1 and the in-phase sum below, the model's
  small-signal IIP3 reads 0.75 to 0.8 dB below the chain's. These figures
  come from a scratch run of the chain at -45 dBm a tone with G1 and D1
  saved,
* phase. Every gain and term is a magnitude, and the model adds the two
  stages' terms in phase. At tt the transistors' terms differ in phase by
  about 30 degrees, so the in-phase sum reads the IIP3 0.15 dB low,
* memory, since the stages are memoryless. Stage 2's term doubles from tt to
  ss_hot in both the block and the chain, while its single-tone knee hardly
  moves (435 and 455 mV), so its two-tone and single-tone behaviour differ,
* the shape of each stage's compression beyond one knee. The knee follows
  the two-tone term, so stage 1, whose single-tone knee is twice its
  two-tone one (45.8 against 21.6 mV at tt), compresses far more than the
  transistors at large signals (2.5 dB rms over the compression steps at
  tt, 3.3 dB at ss_hot). Stage 2 fits within 0.2 dB rms at tt and 1.3 dB
  at ss_hot. That is why the model's detector rise reads 6 mV low at tt and
  28 mV low at ss_hot,
* noise in the time domain. The noise figure comes from Friis' formula
  alone, and the two-tone records are noiseless,
* the frequency response. Every parameter is taken at 2.44 GHz.
