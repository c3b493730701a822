# NAHLA

NAHLA is a 2.44 GHz low-noise amplifier macro on SKY130 for the receive path
of a low-energy radio. Its input is protected by an LC network codesigned with
the match, after *Design of 60-GHz Low-Noise Amplifiers With Low NF and Robust
ESD Protection in 65-nm CMOS* (Tsai et al., IEEE Trans. MTT, Jan. 2013,
Section III): a shunt coil L_ESD carries the ESD current from the pad to VSS,
and a series MIM capacitor C_ESD keeps the pad voltage off the gate. With L_G,
L_S and the input device they form a multistage high-pass match. Two cascode
stages follow, then an L-C output match to 50 ohm. A square-law detector on
RFOUT, the bias taps and a transmission-gate mux give a production tester a
DC view of the chip through ATEST, and a serial controller picks the mode.

```
                 VDD                          VDD              VDD
                  |                            |                |
                 L_D1                         L_D2     rail_clamp, C_DEC (damped)
                  |                            |
RFIN --+-- C_ESD -- L_G ----- M1/M2 --D1-- C12 -- M3/M4 --D2-- C_OUT --+-- RFOUT
       |                       |                  |                    |
     C_pad  L_ESD             L_S               R_S3          L_OUT   rf_detector -- DET
       |      |                |                  |              |                   |
      VSS   VSS_IN           VSS_IN              VSS            VSS                  |
                 IREF -- lna_bias -- VB1 VB2 VC VC2 VBD ------------------ atest_mux -- ATEST
                 SCK SDI SLE RSTN -- nahla_ctl -- PD DET_EN SEL[3:0]
```

## Results

The core (both stages, the bias, the detector, the mux and C_ESD) is drawn
in Magic (doc/layout.rst) and every transistor-level row below runs on its
C-only extraction, with the rail clamp, the pad and the six coils around it
as SPICE, and with the package between the macro and the board in every RF
and transient bench: VDD through 1.0 nH and 0.1 ohm from a board supply
decoupled to board ground, VSS through 0.3 nH and 0.1 ohm, and VSS_IN, the
input loop's own ground, through 0.5 nH and 0.1 ohm (spice/package.spice).
The figures come from the sign-off runs `signoff run signoff/nahla.toml`
and `signoff run signoff/nahla_core.toml` that `.ci/run` made on a fresh
clone of commit f285480 (1589 s on 8 cores, SIGNOFF PASS for both), except
where a row names another run.
signoff's own table calls the rows of nahla.toml "met on the schematic"
because the rail clamp is still a schematic. Limits are the
specification's; s22, det_ft, bias_monitor, idd_corners, iip3_transistors,
iip3_model_error, the hbm_out rows, the zaps to VDD, op_margin and the
mode-line rows are the project's own. The zaps from RFIN and RFOUT to VDD
(the hbm and hbm_out benches, with VSS and VSS_IN floating) and the
saturation margin of the op bench came after that run, so the table does not
list them yet; op_margin is not met and stands in the pending list.

| Row | Limit | tt | Worst corner | Margin | Source |
|---|---|---|---|---|---|
| S21 at 2.44 GHz | >= 11 dB | 13.37 dB | 12.04 dB (ss_hot) | 1.04 dB | extracted |
| NF at 2.44 GHz | <= 5.0 dB | 3.44 dB | 4.56 dB (ss_hot) | 0.44 dB | extracted |
| S11, 2.40 to 2.48 GHz | <= -10 dB | -15.1 dB | -12.0 dB (ff_cold) | 2.0 dB | extracted |
| mu, 0.1 to 10 GHz | > 1 | 1.24 | 1.17 (ss_hot) | 0.17 | extracted |
| S22, 2.40 to 2.48 GHz | <= -10 dB | -18.3 dB | -14.2 dB (ff_hot) | 4.2 dB | extracted |
| HBM peak Vgs of M1, 2 kV on RFIN | <= 3.5 V | 1.55 V | 1.62 V (ss_hot) | 1.88 V | extracted |
| HBM on RFOUT, worst device (detector gate to source) | <= 3.5 V | 1.85 V | 1.89 V (ss_cold) | 1.61 V | extracted |
| HBM on RFOUT, M4 drain to source and to gate | <= 3.5 V | 0.72, 0.76 V | 0.76, 0.82 V (ss_hot) | 2.68 V | extracted |
| Supply current, normal | <= 11 mA at tt | 9.87 mA | 10.90 mA (ff_hot) | 1.13 mA at tt | extracted |
| Detector rise, -30 to -20 dBm | >= 15 mV | 141.4 mV | 97.7 mV (ss_hot) | 82.7 mV | extracted |
| Detector rise, 10 samples at tt | >= 15 mV | 122.7 mV worst | | 107.7 mV | extracted |
| Detector rise, 10 samples each at ss_hot, ff_hot | >= 15 mV | | 86.0 mV (ss_hot) | 71.0 mV | extracted, make mismatch on 321ab95 |
| Detector device fT, and its bias twin | >= 7.32 GHz | 11.4, 10.2 GHz | 10.0, 9.5 GHz (ss_hot) | 2.2 GHz | schematic (det_block bench) |
| Bias monitor error | <= 5 mV | 0.66 mV | 2.40 mV (ss_cold) | 2.6 mV | extracted |
| Bias monitor error, 10 samples at tt | <= 5 mV | 0.68 mV worst | | 4.3 mV | extracted |
| Transient gain (function) | >= 11 dB | 13.26 dB | 11.92 dB (ss_hot) | 0.92 dB | extracted |
| Wrong mode lines, five transient benches | 0 | 0 | 0 | | extracted, RTL in d_cosim |
| Power-down current (stretch) | <= 10 uA at ff_hot | | 0.13 uA (ff_hot) | 9.9 uA | extracted |
| IIP3, two-tone transient | >= -10 dBm | -7.12 dBm | -9.80 dBm (ff_cold) | 0.20 dB | extracted |
| IIP3 (stretch) | >= -10 dBm | -7.73 dBm | -10.26 dBm (ff_cold) | not met, 0.26 dB short | model |
| Model against transistors, S21 | <= 0.5 dB | 0.011 dB | 0.016 dB (ff_cold) | 0.48 dB | model and extracted |
| Model against transistors, IIP3 | <= 1 dB | 0.61 dB | 0.70 dB (ss_hot) | 0.30 dB | model and extracted |
| Controller bench, reset test, two gates open | 0, 0, 0 | 0, 0, 0 | | | RTL in Icarus |
| Controller slack, violations | >= 0 ns, 0 | 0.110 ns, 0 | | 0.110 ns | routed layout, OpenROAD flow |
| Core noise figure (nahla_core.toml) | <= 5.0 dB | 3.44 dB | 4.56 dB (ss_hot) | 0.44 dB | extracted |

The drawn core is 157,087 um^2 (584 by 269 um, most of it the 147 pF of
C_DEC) and its extraction holds 10,044 fF of wiring capacitance (nahla_core.area_um2 and nahla_core.wiring_fF as signoff prints
them). DRC (KLayout's deck and Magic's full rules) finds nothing, LVS
matches, and the planted layout fault (a missing gate via on a replica)
fails LVS. The detector's fT rows are taken on the det_block bench, which
still simulates the detector and its twin from their schematics, because
the extraction merges and renumbers devices.

Stage 1 runs at 5.16 mA and stage 2 at 4.46 mA at tt (idd bench), stage 2
with its cascode gate on VC2, a bias of its own. The output match ends in L_OUT from RFOUT
to VSS, which carries a zap on RFOUT: 2 kV from RFOUT takes the pin to
9.5 V and puts 1.23 A through L_OUT and the VSS bond, while the detector's
gate is clamped to VDD by MP_RFG. The stage-1 tank (L_D1 9 nH) is detuned
below the band so that the input IP3 holds at ff_cold, the corner of the
most gain; that gives up part of the gain plan, whose targets were about
15 dB at tt and 13 dB at every corner, and leaves the worst NF 0.06 dB over
its target of 4.5 dB (doc/failures/26-gain-against-iip3.rst, both on the
pending list). The chain's real-number model (doc/model.rst) takes its
parameters from block runs of the extraction, with the input network and
the amplifier joined at every net they share, and agrees with the
transistors within 0.016 dB on S21 and 0.70 dB on IIP3; its IIP3 reads
0.46 to 0.70 dB below the transistors' because it adds the stages' third-order
terms in phase, so the stretch row misses at ff_cold by 0.26 dB while the
two-tone transient meets -10 dBm there. The controller goes through the
OpenROAD flow on sky130hd at its slow and fast corners with a 5 % derate
(doc/flow.rst).

The rows over the whole band (s21_band, s21_peak, s21_reject, nf_band,
iip3_band and iip3_1g9) and the rows of the heavy package (mu_heavy and
s11_heavy, every bond at 1.5 times its default, the down-bonds coupled by
0.5 and a 0.2 nH paddle path) are newer than the CI run of f285480 and have
no figures in the table yet. The twotone bench runs four tone pairs (2.400,
2.440, 2.475 and 1.900 GHz, each with a second tone 5 MHz above), and the
noise bench runs from 2.40 to 2.48 GHz in 10 MHz steps.

The last `make package-sweep` (doc/package_sweep.rst), on 08af8f4 and before
the down-bonds were coupled, held every row for a VDD bond of 0 to 2 nH, a
VSS bond of 0.25 to 0.3 nH and a VSS_IN bond of 0.25 to 0.5 nH; mu above 1
and S11 at or under -10 dB over the whole sweep, each bond to 2 nH and all
three at 1.5 times the default, is not met and stays on the pending list
(package_range). The crossings of slow transistors with fast passives and
the detector mismatch at the hot corners were run again on the package
design and held every row (doc/corners.rst); the worst crossing is S21 11.56
dB with fast transistors, slow passives and 85 C. The plots below show the
match and mu over the five corners from the sp bench of the CI run (make
plots), and the drawn core (make picture); the datasheet adds the noise
figure and the detector's curve.

![S-parameters and mu at five corners](doc/sparams.png)

![The drawn core](doc/layout.png)

What is not met or not built yet stands in [signoff/pending](signoff/pending),
which CI prints. The design review and its cases are in
[doc/design_review.rst](doc/design_review.rst), the design failures met on the
way in [doc/failures](doc/failures), and the datasheet with the tester
procedure in [doc/datasheet.rst](doc/datasheet.rst).

## Running it

The project needs these tools on PATH: `signoff` (the sign-off command, which
judges every row and runs DRC, LVS and extraction), ngspice 45 with its
d_cosim bridge and vlnggen, Verilator 5, a C++ compiler, xschem, Magic 8.3,
KLayout, OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME`,
Icarus Verilog 13, GNU make, and Python 3.11 with venv; `make picture` also
needs KLayout's Python module in `$PYTHON_EXE`. The PDK is sky130A under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, set up and run the tests, then the whole sign-off:

```
make all venv test
make signoff
```

`make test` is the test command: the pytest suites of rf/, flow/ and model/
and the controller's Icarus benches. `.ci/run` does all of it, runs `signoff
run` on signoff/nahla.toml and signoff/nahla_core.toml, and prints the pending
list. `make bench BENCH=det CORNER=ss_hot` runs one bench at one corner, and
`make layout` draws and extracts the core alone. Five sweeps stay outside CI,
and their results are recorded in doc/: `make crossings` and `make mismatch`
(doc/corners.rst), `make package-sweep`, each parameter of the package over
the window an integrator can hold (doc/package_sweep.rst), and `make
nf-sweep` and `make det-sweep`, the datasheet's curves (doc/curves.rst).

## Test modes

A 4-bit word is shifted in MSB first on rising SCK while SLE is low. A rising
SCK with SLE high loads its decode into the six mode flops (PD, DET_EN and
four select flops), so the mode lines change on that edge alone. RSTN low
clears the shift register and returns the outputs to normal mode. Each SEL
line passes its flop only while no other select flop is set, so no state of
the flops, a random one at power-up included, opens two mux gates. PD and
DET_EN do power up at random, so RSTN must be held low while VDD ramps.

| Word [3:0] | Mode | PD | DET_EN | SEL[3:0] | ATEST carries |
|---|---|---|---|---|---|
| xx00 | normal | 0 | 0 | 0000 | nothing |
| xx01 | detector | 0 | 1 | 1000 | DET |
| 0010 | bias monitor | 0 | 0 | 0100 | VB1 |
| 0110 | bias monitor | 0 | 0 | 0010 | VB2 |
| 1010 | bias monitor | 0 | 1 | 0001 | VBD |
| 1110 | bias monitor | 0 | 0 | 0000 | nothing |
| xx11 | power-down | 1 | 0 | 0000 | nothing |

SEL[3] opens the DET gate of the mux, SEL[2] VB1, SEL[1] VB2 and SEL[0] VBD.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: lna_stage1, lna_stage2, lna_bias, rf_detector, atest_mux, rail_clamp |
| spice/ | nahla_core, nahla_top, the coil and pad models |
| layout/ | the core in Magic Tcl (three pieces and C_DEC), its extraction, the picture script |
| rtl/, tb/ | the controller, its d_cosim wrapper and its Icarus benches |
| flow/ | the controller through the OpenROAD flow on sky130hd, and the flow bench's reader with its tests |
| benches/ | the sign-off decks, the controller's d_cosim hook, block benches, the package sweep's reader |
| rf/ | S-parameter, stability and noise-figure code on scikit-rf, raw files through spicelib, with tests |
| model/ | the chain's real-number model in SystemVerilog, its bench and its known-answer tests |
| signoff/ | the configurations (nahla, nahla_core, crossings), the locked limits and the pending list |
| tests/ | test inputs (cases) and planted faults |
| doc/ | design review, datasheet, corner and package sweeps, failure notes |

Schematics are netlisted by xschem into build/xschem (and once more without
their wire-load estimates into build/lvs, for LVS), the core is drawn and
extracted into build/layout, and the controller is compiled by Verilator
(through ngspice's vlnggen) into build/ctl/nahla_ctl_cosim.so for d_cosim;
nothing under build/ is committed.
