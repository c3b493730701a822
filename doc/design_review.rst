Design review of the NAHLA plan
===============================

The plan was read against the specification before the first circuit was
drawn, with concrete cases worked through it (R1 to R7), and their fixes were
folded into the plan. A second reading of the plan gave the cases S1 to S4.
The first whole circuit (commit 267a86f) was then read with its netlists,
benches and documents, with single benches simulated where a doubt needed
it and a fresh-clone run of .ci/run beside it (T1 to T7). The cases marked
P are the project's own, met while those were mended and while the core was
drawn. The finished circuit (commit a71e605) was then bonded into a package
as a customer would, and read again (U1 to U7); U3, U4 and U6 belong to the
protection and tester work that follows this design. The packaged circuit
(commit 8fd258d) was read as a receive LNA over its whole band and in
packages an integrator can build (V1 to V5). This table keeps each
one with its failing case, what was done about it, the test or run that
covers it, and where it stands. Figures are from the
extracted core (with the rail clamp's schematic beside it), in the
fresh-clone run of .ci/run named in the README, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 18 13

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - State
   * - R1
     - A Q = 12 shunt coil at the 50 ohm pad adds 1 + 50/Rp to the noise
       factor: 0.72 dB at 1.5 nH. Sizing L_ESD for a low pad voltage breaks
       the noise budget.
     - high
     - L_ESD is 2.2 nH (about 0.5 dB) and the gate is protected by the
       divider instead: C_ESD (2.14 pF) against 1.47 pF of gate
       capacitance, with R_B1 (4.6 kohm) bleeding the gate into the 1.8 pF
       decoupling of VB1.
     - hbm bench at every corner, both polarities, printing pad and gate
       peaks; noise bench printing each element's share of the output noise
     - done: gate peak 1.41 V for a 3.48 V pad at tt, 1.49 V at ss_hot
   * - R2
     - A 5 mA input device of about 100 um has 0.1 to 0.4 pF and would need
       10 to 35 nH of L_G + L_S, whose loss exceeds the gate loop's real
       part, so S11 cannot reach -10 dB.
     - high
     - M1 is 1000 um (0.66 pF) with a 0.81 pF gate-source MIM, and
       L_G + L_S = 2.45 nH. A 2000 um M1 without the MIM matched too, but
       its drain and body-network noise cost 0.5 dB more.
     - sp and noise benches at every corner
     - done
   * - R3
     - A diode replica at 0.5 V against M1 at 1.1 V runs the stage currents
       45 to 90 % high (short-channel output conductance), so the supply row
       fails.
     - high
     - Stacked replicas: one finger of M2 over two of M1, and one finger of
       M4 over one of M3 with five R_S3 units, each cascode at the shared
       VC, so each replica's lower device sits at its stage's Vds.
     - idd bench printing each stage's current against its target
     - done: 5.13 mA (+2.6 %) and 2.97 mA (-1.0 %) on the extraction
   * - R4
     - With the decode registered behind the mode register, one latch edge
       and a stopped SCK leave the old mode, and after RSTN the decode flops
       stay X in Icarus.
     - high
     - The six decoded output flops are the mode register, loaded on the
       latch edge and cleared by RSTN.
     - ctl bench (outputs right after RSTN with SCK stopped, right after
       one latch edge); det, pd and monitor benches program each mode with
       one latch edge and then stop SCK
     - done
   * - R5
     - The detector's conversion falls with temperature and S21 may drop
       2 dB, so a design with 25 mV at tt gives 13 mV at ss_hot.
     - medium
     - Target of 20 mV at ss_hot on the worst sample.
     - det bench at every corner and over 10 fixed-seed samples at tt in
       CI; make mismatch runs the same samples at ss_hot and ff_hot
       (doc/corners.rst)
     - done: 140.0 mV worst corner (ff_hot), 149.4 mV on the worst tt
       sample, 136.1 mV on the worst ss_hot sample
   * - R6
     - Every ohm in the gate loop costs 0.3 to 0.4 dB, and neither poly gate
       resistance nor wiring resistance is in the models or a C-only
       extraction.
     - medium
     - R_GPOLY (0.67 ohm, 200 fingers contacted at both ends), R_WIRE_IN
       (0.3 ohm) and R_SBUS (0.05 ohm, M1's source bus) as lumped estimates
       in nahla_top, on the coil side of the core's pins (see T3).
     - noise bench prints nf_db with the estimates and nf_bare_db without
     - done: 3.35 dB with, 3.09 dB without at tt; 4.23 and 3.94 dB at
       ss_hot
   * - R7
     - DET through the mux into the 10 pF tester load must settle at two
       levels, at five corners and ten samples, which can stretch CI.
     - low
     - DET (15 kohm) plus the mux stay under 20 kohm, so ATEST settles in
       about 1 us. The det bench averages each level over the last 150 ns
       of a 1.1 us stretch, with 20 ps steps.
     - det bench run time, printed by CI from the run logs
     - done: 215 to 266 s of CPU a run, 12.3 to 17.2 kohm into ATEST
       (det_block bench)
   * - S1
     - The det bench left RFOUT open. A matched output then doubles its
       voltage and the square-law detector shows about four times the rise,
       so the detector row passes while the tester, which terminates RFOUT,
       sees a quarter of it.
     - high
     - RFOUT is terminated in 50 ohm in the det bench (and so in its
       mismatch run) and in the tester procedure of the datasheet.
     - det bench
     - done
   * - S2
     - No table fixed which SEL bit opens which gate, so the mux and the
       controller could disagree. Only detector mode was simulated on
       transistors, so a swapped bias select would ship.
     - high
     - One order everywhere: SEL[3] DET, SEL[2] VB1, SEL[1] VB2, SEL[0] VBD,
       with the word codes in the README and datasheet. The monitor bench
       selects VB1, VB2 and VBD through the controller and compares ATEST
       with each node (row bias_monitor, at most 5 mV). It found the mux's
       standard PMOS at 60 kohm for VB2 at ss_cold (7 mV); the PMOS halves
       are now LVT, at L 0.5 um.
     - monitor bench at every corner
     - done: 2.34 mV at ss_cold, 0.66 mV at tt
   * - S3
     - The one configuration is of kind models, which never runs DRC or LVS
       and accepts the schematic for rows marked extracted.
     - high
     - When the core is drawn it gets its own configuration of kind analog
       (nahla_core, with DRC, LVS and the extracted rows); the models
       configuration keeps what stays schematic.
     - signoff/nahla_core.toml, kind analog: the drawn core's DRC (KLayout
       deck and Magic's full rules), LVS, extraction and the nf row at
       every corner, with the planted layout fault replica_gate_via
     - done: DRC zero, LVS matched, nf 4.34 dB at ss_hot on the
       extraction; the fault fails lvs
   * - S4
     - RFOUT must be matched to 50 ohm, but no figure covered S22. An output
       with S22 = -2 dB still passes S21 on the gain margin.
     - medium
     - The sp bench prints the worst S22 from 2.40 to 2.48 GHz, held by the
       project row s22 (at most -10 dB) at every corner. It first read
       -7.9 dB at ss_hot; R_SH2 went from 800 to 280 ohm, L_D2 from 8 to
       7 nH and C_OUT from 0.46 to 0.59 pF.
     - sp bench, row s22
     - done: -13.2 dB worst (ff_cold)
   * - T1
     - The controller's co-simulation is not repeatable. The fresh-clone CI
       run of 267a86f read bias_monitor 427.7 mV at ss_cold, and the same
       deck run again read 2.16 mV, because the Icarus shim of d_cosim runs
       vvp on a second thread.
     - high
     - The controller runs in d_cosim through Verilator, built by make
       (rtl/nahla_ctl_cosim.v wraps it in one input and one output
       vector). Every transient bench that runs it reads each mode line at
       the inverters inside the blocks and prints mode_errors. Icarus keeps
       the RTL testbenches and the reset test.
     - rows det_modes, pd_modes, chain_modes, idd_modes and monitor_modes
       at every corner their benches run; four monitor runs at ss_cold
       started together (doc/failures/07-cosim-repeatability.rst)
     - done: every mode row 0; the four runs read 2.186 mV each, with
       identical logs
   * - T2
     - Match and stability lean on an ideal VSS. A shared return of 0.2 nH
       and 0.1 ohm took S11 at tt from -21.8 to -12.2 dB, to -9.3 dB at
       ss_hot and to -8.6 dB at ss_cold.
     - high
     - C_DEC (147 pF of MIM from VDD to VSS in lna_stage2) closes the
       stages' RF current on chip. Every RF bench now carries 0.2 nH and
       0.1 ohm of VSS return. A retuned L_S was tried first and made S11
       worse (doc/failures/09-shared-vss-return.rst).
     - sp and noise benches at every corner with the return; a sweep of
       the return from 0 to 0.5 nH at every corner, since replaced by make
       package-sweep (doc/package_sweep.rst)
     - met in the benches, which drive VDD from an ideal source, for any
       return from 0 to 2 nH. Open for a real VDD bond: see P1
   * - T3
     - R_GPOLY and R_WIRE_IN were ideal resistors inside the drawn views,
       which LVS refuses and a C-only extraction drops (0.25 dB of NF), and
       M1's source bus was not estimated at all.
     - high
     - All three estimates sit in nahla_top, on the coil side of the core's
       pins; nahla_core holds kit devices and the leaves' wire-load
       capacitors only.
     - noise bench with (nf_db) and without (nf_bare_db) the estimates;
       LVS of the drawn core
     - done: LVS matches on kit devices only; the estimates are now worked
       out from the drawn geometry (R_GPOLY 0.97, R_SBUS 0.08, R_WIRE_IN
       0.01 ohm)
   * - T4
     - The mode flops power up at random, and with RSTN held high two SEL
       bits could join two bias nodes through the mux.
     - medium
     - A select guard after the flops passes a SEL line only while no other
       select flop is set, so no state opens two gates and a legal change
       breaks before it makes. The datasheet asks for RSTN low while VDD
       ramps, since PD and DET_EN still power up at random.
     - ctl bench sets all 64 states of the mode flops and prints
       double_selects (row logic_one_hot); the logic fault still fails
       logic_bench
     - done: 0 states open two gates
   * - T5
     - The detector device (W 2, L 1 um at 10 uA) had an fT near 1.2 GHz
       at ss_hot, below the 2.44 GHz tone, and the kit's models are
       quasi-static.
     - medium
     - The square-law device and its bias twin MN_BD are W 1.68, L 0.18 um,
       and the detector's PMOS mirror is LVT at W 4 um so that the device
       keeps its drain above its gate (doc/failures/08-detector-ft.rst).
     - rows det_ft and det_ft_twin on the det_block bench at every corner;
       det rows re-run
     - done: 10.0 GHz and 9.5 GHz at ss_hot, the least of the corners
   * - T6
     - README and datasheet gave figures of an older run than the one that
       failed, mismatch had run at tt only, and a pending row blamed signoff
       for the hbm row's missing reason.
     - low
     - README and datasheet are re-made from one fresh-clone run, which
       they name. make mismatch runs the detector samples at ss_hot and
       ff_hot, and the hbm row runs in the sign-off at every corner.
     - the README and datasheet against the run they name;
       doc/corners.rst
     - done
   * - T7
     - Twelve res_high_po were 1, 2 or 4 um wide, widths the kit cannot
       draw.
     - medium
     - Each is at 0.69, 1.41, 2.85 or 5.73 um, its length taken from the
       kit's model so that its value holds within 0.1 % at tt. R_S3 and
       its replica string share one unit (W 1.41, L 2.85 um).
     - LVS of the drawn core, whose resistors come from the kit's
       generators at those widths
     - done
   * - P1
     - C_DEC ties VDD to VSS at RF, so the chip's ground returns through
       both pins. With 0.2 nH of VSS return, 0.2 nH of VDD bond takes S11
       at ss_hot to -9.3 dB and S22 at ff_cold to -9.4 dB. Without C_DEC
       the same case fails too (-7.9 dB at ss_hot with 1 nH of VDD bond).
     - high
     - The input loop (L_ESD, L_S) returns through a pin of its own,
       VSS_IN, and every bench carries the package of the plan (U1).
     - exploration decks recorded in
       doc/failures/10-vdd-bond-with-return.rst; make package-sweep
       (doc/package_sweep.rst)
     - done: every row holds with a VDD bond of 0 to 2 nH on the extraction
       (make package-sweep on 08af8f4)
   * - P2
     - On the first extraction of the drawn core both matches sat low in
       frequency (S11 at 2.30 GHz, S22 at 2.24 GHz at tt), and S22 missed
       at ss_hot (-9.2 dB) and ss_cold (-9.6 dB).
     - high
     - The coils outside the core were retuned on the extraction: L_G 1.7
       instead of 2.0 nH, L_D2 6 instead of 7 nH
       (doc/failures/13-match-after-extraction.rst).
     - sp and noise benches at every corner on the extraction
     - done: S11 -15.1 dB (ff_cold), S22 -13.6 dB (ss_hot) worst
   * - P3
     - Magic's extraction lists each finger as a device (633 in the core),
       and a transient bench ran more than four times as long as on the
       schematic, which would have taken CI far past 30 minutes.
     - medium
     - The core is simulated from the project's own C-only extraction
       (layout/extract.tcl), with equal parallel fingers merged by
       ext2spice (187 devices, the same 9124 fF of wiring). signoff matches
       it against the schematic
       (doc/failures/14-finger-by-finger-extraction.rst).
     - the pex check of both configurations; the CI time
     - done
   * - U1
     - The match and the stability held only in an ideal fixture: 1 nH of
       VDD bond with 0.2 nH of VSS return gave S11 -5.9 dB and mu 0.78 at
       ss_cold, and with 0.5 nH of return S11 +1.9 dB and mu -0.13. C_DEC
       ties VDD to VSS at RF, so the input loop shared its return with both
       bonds and with the output current.
     - high
     - VSS_IN, a ground pin of its own for L_ESD and L_S; every RF and
       transient bench carries the plan's package (spice/package.spice);
       half of C_DEC sits behind R_DAMP against its resonance with the
       bonds; less gain and a cascode bias of its own for stage 2 (U7); the
       coils retuned in the package at all five corners
       (doc/failures/21-package-island.rst).
     - every row with the package; make package-sweep
       (doc/package_sweep.rst)
     - done at the default package: S11 -12.0 dB (ff_cold), mu 1.17 (ss_hot) at worst; the
       sweep holds every row for 0 to 2 nH of VDD bond, 0.25 to 0.3 nH of
       VSS and 0.25 to 0.5 nH of VSS_IN; mu above 1 and S11 under -10 dB
       over the whole sweep is open (pending, package_range)
   * - U2
     - RFOUT had no ESD path: a 2 kV zap from RFOUT to VSS, unpowered, took
       it to 474 V, with 0.96 A in R_O and 53 V on the detector's gate.
     - high
     - L_OUT (6 nH, Q 12) from RFOUT to VSS ends the output match and
       carries the zap; R_O is gone; MP_RFG clamps the detector's gate to
       VDD (doc/failures/23-detector-gate-zap.rst,
       doc/failures/24-detector-clamp-device.rst).
     - hbm_out bench, both polarities, every corner: rows on M4, M3, the
       detector device and its switch and twin, and the rails, each at
       3.5 V
     - done: every row held at every corner; the worst device is
       the detector's gate to source at 1.89 V (ss_cold), M4 sees at most
       0.82 V from drain to gate, and RFOUT peaks at 9.45 V with 1.23 A in
       L_OUT and the VSS bond
   * - U3
     - A charged-device stand-in on RFIN takes M1's gate-source voltage to
       +30 and -33 V.
     - medium
     - Secondary protection at G1, and a cdm bench; part of the protection
       work that follows this design.
     - cdm bench (to come)
     - open, on the pending list (cdm)
   * - U4
     - The tester procedure read ATEST before it settled into a real
       tester channel of 100 pF (about 17 kohm of source resistance).
     - medium
     - ATEST's source resistance stated and the settling time given for a
       stated tester load; part of the tester work that follows.
     - atest bench (to come)
     - open, on the pending list (atest)
   * - U5
     - The model's IIP3 was 3 dB kinder than a two-tone transient of the
       extracted core, its third-order term taken from single-tone
       compression.
     - medium
     - Each stage's third-order term comes from a two-tone run of the
       input network and the amplifier, joined at every net they share
       (G1, VDD, VSS and VSS_IN), and the model bench runs the whole
       chain's two-tone transient to compare (doc/model.rst,
       doc/failures/25-model-cut-with-vss-in.rst).
     - twotone bench and row iip3_transistors at every corner; row
       iip3_model_error (at most 1 dB)
     - done: the twotone bench gives -7.12 dBm at tt and
       -9.80 dBm at ff_cold (row iip3_transistors, -10 dBm), and the model
       parts from it by 0.46 to 0.70 dB (row iip3_model_error, 1 dB). The
       model adds the stages' terms in phase and reads low, so the stretch
       row misses at ff_cold (-10.26 dBm) and stays on the pending list
       (iip3)
   * - U6
     - The rail clamp is unchecked in CI and undrawn; the clamp_block and
       mux_block benches run in no row.
     - medium
     - Rows on the clamp bench and the clamp drawn; part of the protection
       work that follows.
     - clamp rows and signoff/rail_clamp.toml (to come)
     - open, on the pending list (rail_clamp)
   * - U7
     - S21 of 18.9 dB at tt was gain the specification does not need; it
       fed the package loop of U1 and cost IIP3, since stage 2 met its knee
       at 37 mV of source EMF and M3 shared VC with M2.
     - high
     - Stage 2 at 4.5 mA (90 fingers, R_S3 of 52 ohm) with its cascode gate
       on VC2 from a replica of its own, set for M3's swing at the slow
       corners; the output network rebuilt around L_OUT
       (doc/failures/22-output-match-with-l-out.rst); stage 1 detuned to
       hold the input IP3 at ff_cold (doc/failures/26-gain-against-iip3.rst).
     - twotone bench, model bench, sp and noise at every corner
     - done: S21 13.37 dB at tt and 12.04 dB at ss_hot (row
       11 dB), stage currents 5.16 and 4.46 mA, supply 9.87 mA at tt; the
       gain plan's targets of about 15 dB at tt and 13 dB at every corner,
       and the NF target of 4.5 dB (4.56 dB at ss_hot), are given up for
       the input IP3 and stay on the pending list (gain_plan, nf_target).
       The detuning was undone by V1 and V2
   * - V1
     - Stage 1's tank sat near 2.0 GHz (L_D1 9 nH): S21 peaked at 19.2 dB at
       2.03 GHz at tt and 21.3 dB at ss_cold, the band was on the skirt
       (11.34 dB at 2.48 GHz at ss_hot), and two tones at 2.000 and
       2.005 GHz gave IIP3 -16.6 dBm at ff_cold.
     - high
     - The D1 tank is centred on the band at tt (L_D1 5.95 nH, R_SH1 about
       500 ohm for a Q near 2.5), and the gain comes down by design: C12
       and C_TAP divide D1 to about 0.4 at M3's gate, stage 2 is
       degenerated less (R_S3 31 ohm) and drives a higher impedance
       (doc/failures/32-iip3-from-stage2-input.rst).
     - rows s21_band, s21_peak, s21_reject, nf_band, iip3_band and
       iip3_1g9 at every corner
     - done in part: the tank resonates at 2.43 GHz at tt and moves from
       2.35 to 2.55 GHz over the corners with the kit's MIM capacitance, so
       S21 peaks within 1.29 dB of the band's least figure (ss_hot) rather
       than in the band at every corner (pending, tank_in_band); least
       in-band S21 11.38 dB (ff_hot), rejection at 1.9 GHz 5.64 dB or more, IIP3 at 1.9 GHz -1.8 dBm or more, worst
       in-band NF 4.64 dB (ss_hot). The targets of about 15 dB at tt
       (14.20 dB) and 13 dB at every corner, and 6 dB of rejection, are
       missed across the corner spread and stand on the pending list
       (gain_plan, reject_target; doc/failures/34-gain-spread-over-corners.rst)
   * - V2
     - IIP3 was met by 0.2 dB, and only through the detuning; k = 0.2
       between the VSS and VSS_IN down-bonds took it to -10.9 dBm at
       ff_cold.
     - high
     - M3's gate, not stage 2's output current, set the third-order term;
       the tap and the lower degeneration take it down. The down-bonds are
       coupled (k 0.3) and share a 0.05 nH paddle path in every bench
       (spice/package.spice).
     - twotone bench at four tone pairs, every corner; iip3_model_error
     - done: IIP3 -9.63 dBm at 2.44 GHz and -9.94 dBm at 2.40 GHz at
       ss_cold, the corner of the most gain, -7.82 dBm at tt; the model
       meets the stretch row (-9.64 dBm at ss_cold) and parts from the
       transistors by 0.09 dB at most. The target of -9 dBm and the
       output IP3 of +7 to +8 dBm (+5.6 to +6.4 dBm) are missed and stand
       on the pending list (iip3_target, oip3_target)
   * - V3
     - mu held only for 0.25 to 0.3 nH of VSS bond; with every bond at
       1.5 times mu was 0.89 at 2.01 GHz, on the out-of-band peak, with
       M1's body and VC's decoupling on the die's VSS.
     - high
     - M1 sits in an isolated p-well with its body on S1, and C_VB1
       returns to S1 behind 10 kohm. M2 and C_VC1 stay on the substrate,
       because on S1 they fed D1's swing into the input loop
       (doc/failures/29-cascode-on-s1.rst); the heavy package's own
       shared paths set the rest (doc/failures/30-shared-package-paths.rst).
     - rows mu_heavy and s11_heavy at every corner; make package-sweep
       (doc/package_sweep.rst)
     - done: in the heavy package mu 1.22 and S11 -10.19 dB at worst
       (ss_cold); S12 at 2.44 GHz -35.8 dB at tt against -30.7 dB before.
       The sweep's result is in doc/package_sweep.rst
   * - V4
     - No zap from a pin to VDD was simulated: RFOUT to VDD put 2.80 V
       across the detector device against 1.89 V for the zap to VSS.
     - medium
     - The hbm and hbm_out benches also zap RFIN and RFOUT to VDD, both
       polarities, with VSS and VSS_IN floating.
     - rows hbm_vdd_* and hbm_out_vdd_* at every corner, 3.5 V each
     - done: RFIN to VDD puts at most 1.90 V on M1's gate and 2.77 V across
       M2 (ss_hot); RFOUT to VDD at most 3.04 V across the detector's
       switch XM2 from drain to gate (ss_hot), 2.58 V across M4
   * - V5
     - MP_C2 had 0.16 V across it against a Vdsat of 0.21 V at ss_cold, so
       VC2 followed the supply.
     - low
     - The bias mirror's PMOS are six times wider (W 24) and R_C2 is 64 um,
       so VC2 sits near 1.45 V with MP_C2 saturated
       (doc/failures/31-vc2-headroom.rst).
     - op bench, row op_margin (50 mV) at every corner
     - done: least margin 83.4 mV (MP_C2, ss_hot); M3 keeps 346 mV or more
   * - V6
     - S21 is 10.96 dB with fast transistors and low passives at 1.7 V
       and 85 C, a point no locked corner runs.
     - high
     - A cascoded mirror met it but worsened package_range and a
       crossing; left out.
     - rows s21_low_supply, s21_band_low_supply
     - open (pending)
   * - V7
     - The datasheet called RFOUT's peak-to-peak 1 dB fall near -15 dBm the
       input 1 dB compression point; the fundamental's gain falls 1 dB
       at a lower input level.
     - low
     - Both documents now name the swing measure.
     - none (documents only)
     - done
