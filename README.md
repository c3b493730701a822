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
C-only extraction, with the rail clamp, the pad and the coils around it as
SPICE. The figures come from the sign-off runs `signoff run
signoff/nahla.toml` and `signoff run signoff/nahla_core.toml` that `.ci/run`
made on a fresh clone of commit ba8dce8 (1233 s on 8 cores, SIGNOFF PASS for
both), except where a row names another run. signoff's own table calls the
rows of nahla.toml "met on the schematic" because the rail clamp is still a
schematic. Every RF bench carries a VSS return of 0.2 nH and 0.1 ohm between
the macro and ground. Limits are the specification's; s22, det_ft,
bias_monitor, idd_corners and the mode-line rows are the project's own. The
last column gives the schematic's figure from the CI run of 4849c65, before
the core was drawn and the coils L_G and L_D2 were retuned on the extraction
(doc/failures/13-match-after-extraction.rst).

| Row | Limit | tt | Worst corner | Margin | Source | Schematic, tt / worst |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | >= 11 dB | 18.9 dB | 16.8 dB (ff_hot) | 5.8 dB | extracted | 19.7 / 17.6 dB |
| NF at 2.44 GHz | <= 5.0 dB | 3.39 dB | 4.34 dB (ss_hot) | 0.66 dB | extracted | 3.35 / 4.23 dB |
| S11, 2.40 to 2.48 GHz | <= -10 dB | -26.0 dB | -15.1 dB (ff_cold) | 5.1 dB | extracted | -24.5 / -12.9 dB |
| mu, 0.1 to 10 GHz | > 1 | 1.23 | 1.19 (ss_hot) | 0.19 | extracted | 1.23 / 1.19 |
| S22, 2.40 to 2.48 GHz | <= -10 dB | -20.1 dB | -13.6 dB (ss_hot) | 3.6 dB | extracted | -20.6 / -13.2 dB |
| HBM peak Vgs, 2 kV | <= 3.5 V | 1.38 V | 1.46 V (ss_hot) | 2.0 V | extracted | 1.41 / 1.49 V |
| Supply current, normal | <= 11 mA at tt | 8.30 mA | 9.21 mA (ff_hot) | 2.7 mA | extracted | 8.32 mA |
| Detector rise, -30 to -20 dBm | >= 15 mV | 147.9 mV | 116.5 mV (ff_hot) | 101 mV | extracted | 176.5 / 140.0 mV |
| Detector rise, 10 samples at tt | >= 15 mV | 131.4 mV worst | | 116 mV | extracted | 149.4 mV |
| Detector rise, 10 samples each at ss_hot, ff_hot | >= 15 mV | | 105.8 mV (ff_hot) | 91 mV | extracted, make mismatch on c90a00d | 121.2 mV |
| Detector device fT, and its bias twin | >= 7.32 GHz | 11.4, 10.2 GHz | 10.0, 9.5 GHz (ss_hot) | 2.2 GHz | schematic (det_block bench) | same |
| Bias monitor error | <= 5 mV | 0.64 mV | 2.38 mV (ss_cold) | 2.6 mV | extracted | 0.66 / 2.34 mV |
| Bias monitor error, 10 samples at tt | <= 5 mV | 0.66 mV worst | | 4.3 mV | extracted | |
| Transient gain (function) | >= 11 dB | 17.8 dB | 16.4 dB (ff_hot) | 5.4 dB | extracted | 18.7 / 17.1 dB |
| Wrong mode lines, five transient benches | 0 | 0 | 0 | | extracted, RTL in d_cosim | 0 |
| Power-down current (stretch) | <= 10 uA at ff_hot | | 0.12 uA (ff_hot) | 9.9 uA | extracted | 0.12 uA |
| Model against transistors, S21 | <= 0.5 dB | 0.12 dB | 0.29 dB (ff_cold) | 0.21 dB | model and extracted | |
| IIP3 (stretch) | >= -10 dBm | -19.1 dBm | -20.0 dBm (ss_cold) | not met | model | |
| Controller bench, reset test, two gates open | 0, 0, 0 | 0, 0, 0 | | | RTL in Icarus | |
| Controller slack, violations | >= 0 ns, 0 | 0.110 ns, 0 | | 0.110 ns | routed layout, OpenROAD flow | |
| Core noise figure (nahla_core.toml) | <= 5.0 dB | 3.39 dB | 4.34 dB (ss_hot) | 0.66 dB | extracted | 3.35 / 4.23 dB |

The drawn core is 157,087 um^2 (584 by 269 um, most of it the 147 pF of
C_DEC) and its extraction holds 9,124 fF of wiring capacitance
(nahla_core.area_um2 and nahla_core.wiring_fF as signoff prints them). DRC
(KLayout's deck and Magic's full rules) finds nothing, LVS matches, and the
planted layout fault (a missing gate via on a replica) fails LVS. The
detector's fT rows are taken on the det_block bench, which still simulates
the detector and its twin from their schematics, because the extraction
merges and renumbers devices.

The chain's real-number model (doc/model.rst) takes its parameters from
block runs of the extraction at each corner and agrees with the transistors
on S21 within 0.29 dB; its IIP3 of -20.0 dBm at worst misses the stretch
goal of -10 dBm, and three recorded attempts at the circuit did not reach it
without breaking other rows (doc/failures/17-iip3.rst). The controller goes
through the OpenROAD flow on sky130hd at its slow and fast corners with a
5 % derate (doc/flow.rst).

The noise figure without the hand estimates of gate, input wiring and source
bus resistance is 3.12 dB at tt and 4.03 dB at ss_hot. The stage currents are
5.13 mA and 2.97 mA against targets of 5.0 and 3.0 mA. The crossings of slow
transistors with fast passives, the detector mismatch at the hot corners and
a sweep of the VSS return from 0 to 0.5 nH were run again on the extraction
and held every row (doc/corners.rst); the worst crossing is NF 4.48 dB with
slow transistors, fast passives and 85 C. Every RF row holds
while VDD is decoupled to ground at the macro's pin, as the benches model it:
with a VDD bond of 0.2 nH as well, S11 misses at ss_cold and S22 at ff_cold on
the extracted core, while 0.1 nH holds (case P1 of the design review, on the
pending list). The plots below show the match and mu over the five corners
from the sp bench of the CI run (make plots), and the drawn core (make
picture); the datasheet adds the noise figure and the detector's curve.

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
(doc/corners.rst), `make package-sweep`, each bond of the package from 0 to
2 nH (doc/package_sweep.rst), and `make nf-sweep` and `make det-sweep`, the
datasheet's curves (doc/curves.rst).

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
