Input match lost to a shared VSS return
=======================================

**Seen.** With the integrator's VSS return in the sp bench (0.2 nH and
0.1 ohm from the macro's VSS pin to ground), worst S11 from 2.40 to 2.48 GHz
read -12.2 dB at tt, -9.3 dB at ss_hot and -8.6 dB at ss_cold, against
-21.8 dB at tt without the return. At 0.5 nH it read -5.2 dB and mu fell to
0.30 at 2.72 GHz (tt). All figures are from the schematic, in signoff sim of
the sp bench at the named corner.

**First try: L_S retuned.** The return looked like extra degeneration, so
L_S was lowered from 0.45 nH in an exploration copy of nahla_top (not kept).
S11 at tt with 0.2 nH got worse, not better: -9.9 dB at 0.35 nH, -8.8 dB at
0.30 nH, -6.6 dB at 0.20 nH. The match centre had moved down to 2.35 GHz at
tt and 2.29 GHz at ss_hot, and the input impedance had turned capacitive
(41 - j16 ohm at 2.44 GHz), which more degeneration does not do.

**Cause.** Stage 2's RF current and the output current close through the
same return as L_ESD and L_S. The voltage they raise on VSS is fed back into
the input network, which is referenced to VSS, while the source is
referenced to ground.

**Second try: 100 pF of supply decoupling.** An ideal 100 pF from VDD to VSS
lets stage 2 close its loop on chip. S11 at tt came back to -24.3 dB at
0.2 nH and -25.2 dB at 0.5 nH, and every corner held from 0.1 to 0.5 nH.
With a small return, though, the decoupling and the return form a tank that
falls in band: at 0.05 nH S11 read -9.4 dB at ff_cold and -9.8 dB at
ss_cold. A damping resistor of 0.3 to 0.6 ohm in series cured it in the
exploration, but res_high_po cannot be drawn that low without hundreds of
units in parallel.

**Fix.** C_DEC in lna_stage2 is 147 pF of cap_mim_m3_1 (80 units of
30 x 30 um) from VDD to VSS. The larger capacitance moves the in-band tank
to a return of about 0.02 nH, where its impedance is small. L_S and the
other coils are unchanged. A sweep of the return then held every row at
every corner from 0 to 0.5 nH, with worst S11 -12.9 dB (ff_cold, 0.2 nH) and
-24.5 dB at tt. That sweep has since given way to the package sweep
(doc/package_sweep.rst), which moves each bond of the package in turn.
