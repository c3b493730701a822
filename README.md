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
                 VDD                          VDD             VDD
                  |                            |               |
                 L_D1                         L_D2         rail_clamp
                  |                            |
RFIN --+-- C_ESD -- L_G -- M1/M2 --D1-- C12 -- M3/M4 --D2-- C_OUT --+-- RFOUT
       |                    |                   |                   |
     C_pad  L_ESD          L_S                 R_S3           rf_detector -- DET
       |      |             |                   |                           |
      VSS    VSS           VSS                 VSS                          |
                IREF -- lna_bias -- VB1 VB2 VC VBD ----------------- atest_mux -- ATEST
                SCK SDI SLE RSTN -- nahla_ctl -- PD DET_EN SEL[3:0]
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the
sign-off run `signoff run signoff/nahla.toml` that `.ci/run` made on a fresh
clone of commit a0c2cc4 (634 s on 8 cores, SIGNOFF OPEN), except where a row
names another run. Limits are the specification's;
s22 and bias_monitor are the project's own rows.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| S21 at 2.44 GHz | >= 11 dB | 19.8 dB | 17.6 dB (ff_hot) | schematic |
| NF at 2.44 GHz | <= 5.0 dB | 3.34 dB | 4.21 dB (ss_hot) | schematic |
| S11, 2.40 to 2.48 GHz | <= -10 dB | -21.8 dB | -14.2 dB (ff_cold) | schematic |
| mu, 0.1 to 10 GHz | > 1 | 1.23 | 1.19 (ss_hot) | schematic |
| S22, 2.40 to 2.48 GHz | <= -10 dB | -20.0 dB | -13.2 dB (ff_cold) | schematic |
| HBM peak Vgs, 2 kV | <= 3.5 V | 1.41 V | 1.49 V (ss_hot) | schematic, make hbm-corners |
| Supply current, normal | <= 11 mA at tt | 8.34 mA | | schematic |
| Detector rise, -30 to -20 dBm | >= 15 mV | 43.1 mV | 29.9 mV (ff_hot) | schematic |
| Detector rise, 10 samples at tt | >= 15 mV | 39.6 mV worst | | schematic |
| Bias monitor error | <= 5 mV | 0.66 mV | 2.16 mV (ss_cold) | schematic |
| Transient gain (function) | >= 11 dB | 18.8 dB | 17.1 dB (ff_hot) | schematic |
| Power-down current (stretch) | <= 10 uA at ff_hot | | 0.10 uA (ff_hot) | schematic |
| d_cosim mode lines | 0 errors | 0 | | RTL in d_cosim |
| IIP3 (stretch) | >= -10 dBm | not built | | model |
| Model against transistors | <= 0.5 dB | not built | | model |
| Controller bench, reset test | 0, 0 | 0, 0 | | RTL in Icarus |
| Controller slack, violations | >= 0 ns, 0 | not built | | flow |

The noise figure without the hand estimates of gate poly and input wiring
resistance (R6) is 3.09 dB at tt and 3.94 dB at ss_hot. The stage currents are
5.17 mA and 2.96 mA against targets of 5.0 and 3.0 mA. The plot below, made by
`make plots` from the same run, shows the match and mu over the five corners.

![S-parameters and mu at five corners](doc/sparams.png)

What is not met or not built yet stands in [signoff/pending](signoff/pending),
which CI prints. The design review and its cases are in
[doc/design_review.rst](doc/design_review.rst), the design failures met on the
way in [doc/failures](doc/failures), and the datasheet with the tester
procedure in [doc/datasheet.rst](doc/datasheet.rst).

## Running it

The project needs these tools on PATH: `signoff` (the sign-off command, which
judges every row), ngspice 45 with its d_cosim Icarus bridge, xschem, Icarus
Verilog 13, GNU make, and Python 3.11 with venv. The PDK is sky130A under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

On a fresh machine, set up and run the tests, then the whole sign-off:

```
make all venv test
make signoff
```

`make test` is the test command: the pytest suite of rf/ and the controller's
Icarus benches. `.ci/run` does all of it, then runs `make hbm-corners` and
prints the pending list. `make bench BENCH=det CORNER=ss_hot` runs one bench
at one corner.

## Test modes

A 4-bit word is shifted in MSB first on rising SCK while SLE is low. A rising
SCK with SLE high loads its decode into the six output flops (PD, DET_EN,
SEL[3:0]), which are the mode register. RSTN low clears the shift register
and returns the outputs to normal mode.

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
| rtl/, tb/ | the controller and its Icarus benches |
| benches/ | the sign-off decks, the controller's d_cosim hook, and block benches |
| rf/ | S-parameter, stability and noise-figure code on scikit-rf, with tests |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | test inputs (cases) and planted faults |
| doc/ | design review, datasheet, failure notes |

Schematics are netlisted by xschem into build/xschem, and the controller is
compiled by Icarus into build/ctl for d_cosim; nothing under build/ is
committed.
