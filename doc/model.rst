Chain model
===========

The real-number model (model/nahla_chain.sv) describes the receive chain at
2.44 GHz with a handful of equations whose parameters come from runs of the
extracted core's blocks at the same corner. It gives the row iip3 its figure,
and it is held to the transistors by two rows: model_s21 on S21 and
iip3_model_error on the two-tone IIP3.

Blocks
------

The model has two blocks, the input network from RFIN to G1 and the
amplifier from G1 to RFOUT. In the package the two share more than G1.
L_ESD and L_S both return to VSS_IN, whose 0.5 nH bond carries the currents
of both coils, and the pad and the input wiring return to the die's VSS,
which floats on the VDD and VSS bonds together with everything else. A
block run that ties the other block's side of G1 to a fixed node leaves
these paths out and missed the chain by up to 0.8 dB
(doc/failures/25-model-cut-with-vss-in.rst).

The model bench therefore splits nahla_top into two cells and joins them
in its decks at every net they share:

======================  ===============================================  ================================
Cell                    Holds                                            Pins
======================  ===============================================  ================================
nahla_input_network     the pad, L_ESD, C_ESD, L_G, R_WIRE_IN,           RFIN, G1, VDD, VSS, VSS_IN
                        R_GPOLY and the extraction's capacitance of
                        RFIN and ESD_OUT to those pins
nahla_amplifier         everything else: stage 1 (M1, M2, L_S, L_D1),    RFOUT, IREF, ATEST, PD, DET_EN,
                        C12, stage 2, the output match, the bias block,  SEL3 to SEL0, VDD, VSS, VSS_IN,
                        the detector, the mux and the rail clamp         G1
======================  ===============================================  ================================

The split (model/netlists.py) takes nahla_top and the extracted core as
signoff gives them. It grows the input network from RFIN and ESD_OUT through
nahla_top's elements until it meets G1, a core pin or a supply or return
pin, and moves the core's elements on RFIN and ESD_OUT into the input
network when they reach no other net. It returns L_S to VSS_IN in the
amplifier, because that is where the cut joins the two returns. The
extraction's capacitance from RFIN and ESD_OUT to the amplifier's own nets
(S1, D1, VC and M1's drain, 1.9 fF in all) is the only thing left out. Any
other element across the cut stops the bench, since the model would then
hide a path between the blocks.

Joined this way the blocks are the chain less those 1.9 fF, so model_s21
checks that nothing else couples the input network to the amplifier. The
planted fault shared_input_strap is such a coupling. It puts a 0.3 nH strap
under both coils ahead of the VSS_IN pad, which the cut does not know of.

Within the amplifier the model keeps stage 1 (G1 to D1) and stage 2 (D1 to
RFOUT) apart, with gains and third-order terms read at their own nodes.
Stage 2 has its own cascode bias VC2, so the two stages no longer share VC
(doc/failures/16-model-cut-at-d1.rst), but they do share the die's supply
bonds. That is why D1 cannot serve as a cut between runs of their own
(doc/failures/25-model-cut-with-vss-in.rst).

Equations
---------

The model's input is the source EMF v_s behind 50 ohm (R0), so a tone of
available power P has an amplitude of sqrt(8 R0 P).

========================  ==========================================================
Quantity                  Equation
========================  ==========================================================
G1                        v_g1 = k v_s
D1                        v_d1 = A_1 x_1 tanh(v_g1 / x_1)
RFOUT                     v_out = A_2 x_2 tanh(v_d1 / x_2)
Stage knees               x_1 = 1 / sqrt(3 c_1), x_2 = 1 / sqrt(3 c_2)
S21                       2 k A_1 A_2
Noise factor (Friis)      F = 1 + (N_in + N_amp) / kT0
Detector                  V_ATEST = V_0 + S P / (1 + P / P_sat)
Detector power            dP/dt = (v_out^2 / R0 - P) / tau
========================  ==========================================================

Here k is the swing at G1 per volt of EMF with the blocks joined, and A_1
and A_2 are the stages' voltage gains. N_in and N_amp are each block's
output noise referred to the source as available noise power in W/Hz, and
T0 is 290 K. Referred to the source, each block's share is already divided
by the gain in front of it, so the sum is Friis' formula. The input network
is passive and linear (coils, MIM and pad capacitors), so it has no
compression term.

For small signals a stage is A (v - c v^3), so c (in 1/V^2) is its
third-order term and sets its IIP3. A stage alone reaches its intercept at
an input amplitude of sqrt(4 / (3 c)), twice its knee. Referred to G1 the
amplifier's term is c_1 + A_1^2 c_2, because the model adds the two stages
in phase. For example, c_1 = 35.6 and c_2 = 0.429 at tt give x_1 = 96.8 mV
and x_2 = 882 mV, and with A_1 = 11.2 stage 2 brings 53 1/V^2 to the sum,
half as much again as stage 1. Well above its knee a stage limits at A x,
as a tanh does.

Parameters
----------

The model bench (model/run_model.py, bench model in signoff/nahla.toml)
writes its own decks at each corner. They include the corner's header and
netlist from signoff (the extracted core and the rail clamp), the chain
nahla_top and the two cells, all read from spice/nahla_top.spice. Every run
has the package of spice/package.spice at its default bonds, the 10 uA
reference and the mode lines at their levels after reset. In the runs of
the blocks the input network is driven from a 50 ohm source and RFOUT goes
into 50 ohm.

=====================  ============================================================
Parameter              Run
=====================  ============================================================
k, A_1, A_2            .ac of the joined blocks: V(G1) per volt of EMF, V(D1) / V(G1)
                       and V(RFOUT) / V(D1)
N_in, N_amp            .noise of the joined blocks from a noiseless source into a
                       noiseless load. Each element's output noise is summed by
                       block and referred to the source through the gain from the
                       EMF to RFOUT (S / (\|G\|^2 4 R0)). The amplifier's share
                       holds the package and the bench's bias and mode lines.
c_1, c_2               transient of the joined blocks, two tones at 2.440 and
                       2.445 GHz of -45 dBm each at RFIN, 60 ns to settle and a
                       200 ns record read at G1, D1 and RFOUT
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
nonlinearity and the VSS_IN bond make at G1, because the model's G1 is
linear. Stage 2 is read from D1 to RFOUT once the products that already
reach D1 are taken off RFOUT through the stage's gain (model/fit.py,
cubic_terms).

A transient of the joined blocks at -50, -40, -30, -25, -20, -16 and
-12 dBm at RFIN, 12 ns a step, sets no parameter. It shows how far each
stage's tanh misses the single-tone compression at large signals
(stage1_knee_rms_db and stage2_knee_rms_db, against the lowest step), and a
tanh fitted to it alone gives the single-tone knees for comparison.

The detector's transfer is fitted to ATEST against the power at RFOUT (all
of its tone and harmonics into 50 ohm), and tau is the time ATEST takes to
cover 63 % of its first step. ATEST is loaded by the tester's 1 Mohm without
its 10 pF in that run, because the 10 pF changes only how long the level
takes to settle.

The same command runs the whole chain through .ac and .noise (S21 is
twice V(RFOUT) per volt of EMF, with 50 ohm at both ends) and a two-tone
transient set up as benches/twotone.sp does it (-40 dBm a tone, 60 ns to
settle, then a 200 ns record read by rf/twotone.py), so the transistors'
S21, noise figure, detector rise and IIP3 are printed beside the model's.

Testbench
---------

model/nahla_chain_tb.sv drives the model with 8000 samples of 25 ps, so a
200 ns record puts 2.440 and 2.445 GHz and their third-order products on
whole bins. It prints S21 from a -70 dBm tone, IIP3 from two tones at the
level given as +tone_dbm (the worse of the two third-order products) in
both tone orders, IIP3 from two -50 dBm tones as iip3_small_dbm, the noise
figure, and ATEST after -30 and -20 dBm tones that last ten detector time
constants. The model bench gives -40 dBm, the level of the transistors'
two-tone run, so that both IIP3 figures come from the same drive.

The model bench prints these figures:

============================  ============  ==============================================
Figure                        From          Meaning
============================  ============  ==============================================
iip3_dbm                      model         two tones of -40 dBm, row iip3
chain_iip3_dbm                transistors   whole chain, two tones of -40 dBm
iip3_err_db                   both          \|iip3_dbm - chain_iip3_dbm\|, row
                                            iip3_model_error
model_iip3_small_dbm          model         two tones of -50 dBm
chain_gain_db                 transistors   gain of the chain's two-tone run
model_s21_db, chain_s21_db    each          S21 at 2.44 GHz, and their difference
                                            s21_err_db (row model_s21)
model_nf_db, chain_nf_db      each          noise figure
model_det_rise_mv,            each          ATEST rise from -30 to -20 dBm
chain_det_rise_mv
stage1_c3, stage2_c3          transistors   third-order terms of the blocks' two-tone
                                            run, 1/V^2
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

From the model bench of the CI run of 02e7702 (``signoff run signoff/nahla.toml``), on the
extracted core in its package. The model's figures are model_s21_db,
model_nf_db and iip3_dbm, and the chain's are taken from the transistors in
the same command.

=======  =========  =========  ========  ========  ========  ==========  ==========  ========
Corner   Model S21  Chain S21  S21 err   Model NF  Chain NF  Model IIP3  Chain IIP3  IIP3 err
=======  =========  =========  ========  ========  ========  ==========  ==========  ========
tt       14.23 dB   14.20 dB   0.039 dB  3.526 dB  3.530 dB  -7.90 dBm   -7.82 dBm   0.08 dB
ss_hot   14.24 dB   14.19 dB   0.047 dB  4.525 dB  4.529 dB  -8.60 dBm   -8.55 dBm   0.06 dB
ss_cold  15.48 dB   15.43 dB   0.050 dB  2.943 dB  2.946 dB  -9.64 dBm   -9.63 dBm   0.01 dB
ff_cold  13.70 dB   13.67 dB   0.026 dB  2.486 dB  2.488 dB  -7.47 dBm   -7.37 dBm   0.09 dB
ff_hot   11.55 dB   11.53 dB   0.025 dB  4.136 dB  4.139 dB  -5.51 dBm   -5.45 dBm   0.06 dB
=======  =========  =========  ========  ========  ========  ==========  ==========  ========

=======  ============  ============  ==============  ==============  ==============
Corner   c_1 (1/V^2)   c_2 (1/V^2)   Model det rise  Chain det rise  Det fit rms
=======  ============  ============  ==============  ==============  ==============
tt       26.1          0.186         178.9 mV        179.1 mV        1.11 mV
ss_hot   31.5          0.222         165.3 mV        156.7 mV        0.02 mV
ss_cold  41.6          0.233         272.6 mV        261.3 mV        0.99 mV
ff_cold  21.6          0.169         202.5 mV        209.5 mV        0.82 mV
ff_hot   17.6          0.131         90.6 mV         93.6 mV         0.81 mV
=======  ============  ============  ==============  ==============  ==============

The model meets the stretch row iip3 (-10 dBm) at every corner, by 0.36 dB
at ss_cold, the corner of the most gain.

The S21 error is the 1.9 fF that the cut leaves out, and the noise figures
agree to 0.001 dB because the blocks' noise is the chain's noise divided
between them. The model's IIP3 at -50 dBm a tone is within 0.04 dB of its
figure at -40 dBm at every corner, so at this level both stages are still in
their third-order regime and the tone level no longer flatters the model.

On the band-tuned design stage 2's term, which holds M3's gate
(doc/failures/32-iip3-from-stage2-input.rst), outweighs stage 1's: at tt
A_1 is 18.1, so A_1^2 c_2 brings 61 1/V^2 against c_1's 26, and the
in-phase sum costs little (an IIP3 error of 0.01 to 0.09 dB). On the
earlier design the two terms were closer. In the blocks' two-tone run
of commit a05813f (the same bench on the circuit with L_D1 at 7.8 nH,
``signoff sim signoff/nahla.toml model`` at the five corners) the stages'
terms differed in phase by 55 to 60 degrees at tt and the slow corners and
by 42 to 48 degrees at the fast ones. Adding them in phase instead of as
vectors lowered the IIP3 by 0.49 dB (tt), 0.56 dB (ss_hot), 0.59 dB
(ss_cold), 0.29 to 0.33 dB (ff_cold) and 0.35 to 0.37 dB (ff_hot), the
range being that of the two products, which was the model's IIP3 error of
that run at each corner to within 0.06 dB. The phase analysis was not
repeated on f285480, whose errors were 0.46 to 0.70 dB.

In the CI run of 3f6e334 the model bench took 5.9 to 6.2 minutes a corner
with its six ngspice runs one after the other, the five corners and the
other benches sharing the machine's 8 cores. The runs are independent, so
the bench now starts three at a time (DECK_JOBS in model/run_model.py),
each ngspice on one thread: at tt on an idle machine that took it from 4.5
to 2.0 minutes with the same figures. The chain's own S-parameter run was
dropped after that, since the .ac run of the noise deck gives the same S21
(to 1e-12 at tt), and in the CI run of f285480 it took
2.7 to 3.6 minutes a corner.

Limits of the model
-------------------

The model leaves out:

* the 1.9 fF of extraction capacitance from RFIN and ESD_OUT to the
  amplifier's own nets,
* phase. Every gain and term is a magnitude, and the model adds the two
  stages' terms in phase, which reads the IIP3 low (0.01 to 0.09 dB in
  the CI run of 02e7702, see above),
* memory, since the stages are memoryless,
* the shape of each stage's compression beyond one knee. The knee follows
  the two-tone term. In the CI run of 02e7702 stage 1 fits its single-tone compression
  within 0.04 dB rms at ss_cold and 0.32 dB at ff_cold, stage 2 within 0.15
  to 0.48 dB rms,
* noise in the time domain. The noise figure comes from Friis' formula
  alone, and the two-tone records are noiseless,
* the frequency response. Every parameter is taken at 2.44 GHz.
