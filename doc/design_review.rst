Design review of the NAHLA plan
===============================

The plan was read by reviewers who had only the specification and the plan,
and who worked concrete cases through it. Their findings R1 to R7 were folded
into the plan before the first circuit was drawn. A second reading of the plan
later gave the cases S1 to S4. This table keeps each finding with its failing
case, what was done about it, the test or run that covers it, and where it
stands. Figures are from the schematic at tt unless a corner is named, and
come from the sign-off run recorded in the README.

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
       capacitance, with R_B1 (5 kohm) bleeding the gate into the 1.8 pF
       decoupling of VB1.
     - hbm bench at every corner, both polarities, printing pad and gate
       peaks; noise bench printing each element's share of the output noise
     - done: gate peak 1.41 V for a 3.48 V pad at tt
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
     - done: 5.17 mA (+3.4 %) and 2.96 mA (-1.5 %)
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
     - det bench at every corner and over 10 fixed-seed samples
     - done: 35.9 mV at ss_hot, 29.9 mV at ff_hot, 39.6 mV on the
       worst tt sample
   * - R6
     - Every ohm in the gate loop costs 0.3 to 0.4 dB, and neither poly gate
       resistance nor wiring resistance is in the models or a C-only
       extraction.
     - medium
     - R_GPOLY (0.67 ohm, 200 fingers contacted at both ends) in lna_stage1
       and R_WIRE_IN (0.3 ohm) in nahla_core, as lumped estimates.
     - noise bench prints nf_db with the estimates and nf_bare_db without
     - done: 3.34 dB with, 3.09 dB without at tt
   * - R7
     - DET through the mux into the 10 pF tester load must settle at two
       levels, at five corners and ten samples, which can stretch CI.
     - low
     - DET (15 kohm) plus the mux stay under 20 kohm, so ATEST settles in
       about 1 us. The det bench averages each level over the last 150 ns
       of a 1.1 us stretch, with 20 ps steps.
     - det bench run time, printed by CI from the run logs
     - done: 220 to 300 s of CPU a run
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
     - done: 2.2 mV at ss_cold, 0.7 mV at tt
   * - S3
     - The one configuration is of kind models, which never runs DRC or LVS
       and accepts the schematic for rows marked extracted.
     - high
     - When the core is drawn it gets its own configuration of kind analog
       (nahla_core, with DRC, LVS and the extracted rows); the models
       configuration keeps what stays schematic.
     - not built yet: the layout row in signoff/pending
     - open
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
