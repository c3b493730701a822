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
                 VDD                            VDD                VDD
                  |                              |                  |
                 L_D1                           L_D2       rail_clamp, C_DEC (damped)
                  |                              |
RFIN --+-- C_ESD -- L_G ----- M1/M2 --D1-- C12 --+-- M3/M4 --D2-- C_OUT --+-- RFOUT
       |                       |                 |    |                   |
     C_pad  L_ESD             L_S             C_TAP  R_S3         L_OUT   rf_detector -- DET
       |      |                |                 |    |             |                   |
      VSS   VSS_IN           VSS_IN             VSS  VSS           VSS                  |
                 IREF -- lna_bias -- VB1 VB2 VC VC2 VBD ------------------- atest_mux -- ATEST
                 SCK SDI SLE RSTN -- nahla_ctl -- PD DET_EN SEL[3:0]
```

## Results

The core (both stages, the bias, the detector, the mux and C_ESD) is drawn
in Magic (doc/layout.rst) and every transistor-level row below runs on its
C-only extraction, with the rail clamp, the pad and the six coils around it
as SPICE, and with the package between the macro and the board in every RF
and transient bench: VDD through 1.0 nH and 0.1 ohm from a board supply
decoupled to board ground, VSS through 0.3 nH and 0.1 ohm and VSS_IN, the
input loop's own ground, through 0.5 nH and 0.1 ohm, the two down-bonds
coupled by k 0.3 and sharing a 0.05 nH path from the paddle to the board
(spice/package.spice). The figures come from the sign-off runs
`signoff run signoff/nahla.toml` and `signoff run signoff/nahla_core.toml`
that `.ci/run` made on a fresh clone of commit 02e7702 (959 s on 8 cores,
SIGNOFF PASS for both), except where a line names another run. The two
rows at the low supply came later; the design misses them, so `signoff run
signoff/nahla.toml` now ends SIGNOFF OPEN, which is not a sign-off.
signoff's own table calls the rows of nahla.toml "met on the schematic"
because the rail clamp is still a schematic. Limits are the
specification's; the rows at the low supply, over the band, the heavy package, S22, the zaps
to VDD and from RFOUT, idd_corners, op_margin, the two-tone rows, the
model's IIP3 error, det_ft and bias_monitor are the project's own, and so
are the mode-line rows (every one 0 at every corner, not listed).

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| S21 at 2.44 GHz | >= 11 dB | 14.20 dB | 11.53 dB (ff_hot) | extracted |
| S21 at 2.44 GHz, fast transistors, low passives, 85 C, 1.7 V | >= 11 dB | | 10.96 dB, missed | extracted, signoff sim on 4bc95eb |
| Least S21, 2.40 to 2.48 GHz | >= 11 dB | 14.00 dB | 11.38 dB (ff_hot) | extracted |
| Least S21, 2.40 to 2.48 GHz, at the point above | >= 11 dB | | 10.85 dB, missed | extracted, signoff sim on 4bc95eb |
| Highest S21, 0.1 to 10 GHz, over the band's least | <= 1.5 dB | 0.25 dB | 1.29 dB (ss_hot) | extracted |
| S21 at 2.44 less S21 at 1.90 GHz | >= 3 dB | 6.65 dB | 5.64 dB (ss_cold) | extracted |
| NF at 2.44 GHz | <= 5.0 dB | 3.53 dB | 4.53 dB (ss_hot) | extracted |
| Worst NF, 2.40 to 2.48 GHz | <= 5.0 dB | 3.57 dB | 4.64 dB (ss_hot) | extracted |
| S11, 2.40 to 2.48 GHz | <= -10 dB | -21.4 dB | -12.1 dB (ff_cold) | extracted |
| S22, 2.40 to 2.48 GHz | <= -10 dB | -16.6 dB | -11.4 dB (ff_cold) | extracted |
| mu, 0.1 to 10 GHz | > 1 | 1.20 | 1.15 (ss_hot) | extracted |
| mu, heavy package | > 1 | 1.27 | 1.22 (ss_cold) | extracted |
| S11, heavy package | <= -10 dB | -14.5 dB | -10.2 dB (ss_cold) | extracted |
| IIP3, two tones at 2.440 and 2.445 GHz | >= -10 dBm | -7.82 dBm | -9.63 dBm (ss_cold) | extracted |
| IIP3, least of the three in-band pairs | >= -10 dBm | -7.82 dBm | -9.94 dBm (ss_cold) | extracted |
| IIP3, two tones at 1.900 and 1.905 GHz | >= -10 dBm | 0.48 dBm | -1.82 dBm (ss_cold) | extracted |
| IIP3 (stretch) | >= -10 dBm | -7.90 dBm | -9.64 dBm (ss_cold) | model |
| Model against transistors, S21 | <= 0.5 dB | 0.039 dB | 0.050 dB (ss_cold) | model and extracted |
| Model against transistors, IIP3 | <= 1 dB | 0.08 dB | 0.09 dB (ff_cold) | model and extracted |
| HBM peak Vgs of M1, 2 kV RFIN to VSS | <= 3.5 V | 1.84 V | 1.93 V (ss_hot) | extracted |
| HBM RFIN to VDD, M1 gate to source | <= 3.5 V | 1.82 V | 1.90 V (ss_hot) | extracted |
| HBM RFIN to VDD, M2 drain to source | <= 3.5 V | 2.59 V | 2.77 V (ss_hot) | extracted |
| HBM RFOUT to VSS, worst device (detector gate to source) | <= 3.5 V | 2.82 V | 2.89 V (ss_cold) | extracted |
| HBM RFOUT to VDD, worst device (detector switch, drain to gate) | <= 3.5 V | 2.86 V | 3.04 V (ss_hot) | extracted |
| Supply current, normal | <= 11 mA at tt | 9.56 mA | | extracted |
| Supply current, every corner | <= 11 mA | 9.56 mA | 10.81 mA (ff_hot) | extracted |
| Least saturation margin | >= 50 mV | 204.7 mV | 83.4 mV (ss_hot) | extracted |
| Detector rise, -30 to -20 dBm | >= 15 mV | 182.5 mV | 95.1 mV (ff_hot) | extracted |
| Detector rise, 10 samples at tt | >= 15 mV |  | 141.2 mV (tt sample 2) | extracted |
| Detector device fT | >= 7.32 GHz | 11.4 GHz | 10.0 GHz (ss_hot) | schematic (det_block bench) |
| Detector twin fT | >= 7.32 GHz | 10.2 GHz | 9.5 GHz (ss_hot) | schematic (det_block bench) |
| Bias monitor error | <= 5 mV | 0.59 mV | 2.42 mV (ss_cold) | extracted |
| Bias monitor error, 10 samples at tt | <= 5 mV |  | 0.68 mV (tt sample 7) | extracted |
| Transient gain (function) | >= 11 dB | 14.14 dB | 11.52 dB (ff_hot) | extracted |
| Power-down current (stretch) | <= 10 uA at ff_hot |  | 0.50 uA (ff_hot) | extracted |
| Controller bench, reset test, two gates open | 0, 0, 0 | 0, 0, 0 | | RTL in Icarus |
| Controller slack, violations | >= 0 ns, 0 | 0.110 ns, 0 | | routed layout, OpenROAD flow |
| Core noise figure (nahla_core.toml) | <= 5.0 dB | 3.53 dB | 4.53 dB (ss_hot) | extracted |

The heavy package has every bond at 1.5 times its default, the down-bonds
coupled by k 0.5 and a 0.2 nH paddle path. The drawn core is 157,087 um^2
(584 by 269 um, most of it the 147 pF of C_DEC) and its extraction holds
10,564 fF of wiring capacitance (nahla_core.area_um2 and
nahla_core.wiring_fF as signoff prints them). DRC (KLayout's deck and
Magic's full rules) finds nothing, LVS matches, and the planted layout fault
(a missing gate via on a replica) fails LVS. The detector's fT rows are
taken on the det_block bench, which still simulates the detector and its
twin from their schematics, because the extraction merges and renumbers
devices.

Stage 1's tank (L_D1 5.95 nH with about 500 ohm of R_SH1 across it) is
centred on the band at tt (2.43 GHz) and moves from 2.35 to 2.55 GHz over
the corners with the kit's MIM capacitance, so S21 peaks between 2.33 GHz
at the slow corners and 2.52 GHz at ff_cold, never more than 1.29 dB above
the band's least figure; a tank in the band at every corner stands on the
pending list (tank_in_band). The gain is set by design rather than by detuning: C12 and C_TAP
divide D1 down to about 0.4 at M3's gate, whose input charge and
transconductance were the chain's main third-order terms
(doc/failures/32-iip3-from-stage2-input.rst), and stage 2 makes the gain
back with less degeneration (R_S3 31 ohm) and a higher load impedance
(R_SH2 about 200 ohm, matched by the output network). M1 sits in an
isolated p-well with its body on S1, and C_VB1 returns to S1; the cascode
M2 and C_VC1 stay on the substrate, because on S1 they fed D1's swing
into the input loop (doc/failures/29-cascode-on-s1.rst). Stage 1 runs at
4.88 mA and stage 2 at 4.36 mA at tt (idd bench), and every signal-path
and bias device keeps at least 83 mV of saturation margin (op bench).

S21 misses 11 dB with fast transistors and low passives at the low supply
and high temperature: 10.96 dB at 2.44 GHz and 10.85 dB at least over the
band at 1.7 V and 85 C, a point inside the specification's ranges that no
locked corner runs (rows s21_low_supply and s21_band_low_supply). The stage
currents fall 4.8 % and 4.2 % from 1.9 to 1.7 V there, because the bias
mirror's output devices see the supply, and the cascode devices' output
resistance falls with their Vds. A cascoded bias mirror met both rows but
cost about 0.2 dB of S11 and S22 in the package sweep and S21 at a crossing
of slow transistors with fast passives, so it was left out; the rows stand
on the pending list (doc/failures/35-s21-at-the-low-supply.rst).

The stage currents come from the bench's fixed 10 uA, so the gain falls
with temperature and with the fast corner's low-ohmic poly: S21 runs from
11.53 dB at ff_hot to 15.43 dB at ss_cold. Several rows are met with little
to spare at the ends of that spread: S21 at ff_hot by 0.53 dB, the least
in-band IIP3 at ss_cold by 0.06 dB (the 2.400/2.405 GHz pair), S11 in the
heavy package at ss_cold by 0.19 dB, and the in-band noise figure at ss_hot
by 0.36 dB. The plan's design targets of about 15 dB at tt and 13 dB over
the band at every corner, an NF of 4.5 dB, an IIP3 of -9 dBm, an output
IP3 of +7 to +8 dBm and 6 dB of rejection at 1.9 GHz are not all met
together, and stand on the pending list with the searches that tried
(doc/failures/34-gain-spread-over-corners.rst).

The chain's real-number model (doc/model.rst) takes its parameters from
block runs of the extraction and agrees with the transistors within
0.050 dB on S21 and 0.09 dB on IIP3; it meets the stretch row iip3 at every
corner. The controller goes through the OpenROAD flow on sky130hd at its
slow and fast corners with a 5 % derate (doc/flow.rst).

`make package-sweep` (doc/package_sweep.rst, run on b58e416, 35 minutes on
8 cores) moves each parameter of the package alone over the window an
integrator can hold and then all together at 1.5 times. mu stays at 1.09 or
more over all of it, and every row holds for a VDD bond of 0.25 to 2 nH, a
VSS bond of 0.2 to 0.4 nH, a VSS_IN bond of 0.35 to 0.65 nH, coupling of
0.1 to 0.4 and a paddle path up to 0.1 nH. Longer ground paths add gain at
the slow corners and take the input IP3 at ss_cold under -10 dBm, and
k = 0 or 0.6 nH of VSS detune the match; those misses stand on the pending
list (package_range).

The crossings of slow transistors with fast passives and of fast
transistors with slow passives (make crossings) and the detector mismatch
at the hot corners (make mismatch) were run again on b58e416 and held every
row (doc/corners.rst); the worst crossing is S21 12.57 dB with fast
transistors, slow passives and 85 C, and the worst mismatch sample rises
80.9 mV (ff_hot).

The plots below show S21, S11 and S22 from 0.1 to 10 GHz and mu over the
five corners from the sp bench of the CI run (make plots), and the drawn
core (make picture); the datasheet adds the noise figure and the
detector's curve.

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
| spice/ | nahla_core, nahla_top, the coil, pad and package models |
| layout/ | the core in Magic Tcl (three pieces and C_DEC), its extraction, the picture script |
| rtl/, tb/ | the controller, its d_cosim wrapper and its Icarus benches |
| flow/ | the controller through the OpenROAD flow on sky130hd, and the flow bench's reader with its tests |
| benches/ | the sign-off decks, the controller's d_cosim hook, block benches, the package sweep's reader |
| rf/ | S-parameter, stability, noise-figure, two-tone, HBM and operating-point code on scikit-rf, raw files through spicelib, with tests |
| model/ | the chain's real-number model in SystemVerilog, its bench and its known-answer tests |
| signoff/ | the configurations (nahla, nahla_core, and crossings, curves and package for the sweeps), the locked limits and the pending list |
| tests/ | test inputs (cases) and planted faults |
| doc/ | design review, datasheet, corner and package sweeps, failure notes |

Schematics are netlisted by xschem into build/xschem (and once more without
their wire-load estimates into build/lvs, for LVS), the core is drawn and
extracted into build/layout, and the controller is compiled by Verilator
(through ngspice's vlnggen) into build/ctl/nahla_ctl_cosim.so for d_cosim;
nothing under build/ is committed.
