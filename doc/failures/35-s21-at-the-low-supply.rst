S21 at the low supply with fast transistors and low passives
============================================================

**Seen.** The specification asks for S21 of at least 11 dB at 2.44 GHz
at every corner, and the part runs from 1.7 to 1.9 V. The locked corners
run the fast process with the kit's low resistors and capacitors only at
1.9 V. At that process and 85 C with VDD at 1.7 V, the sp bench on the
extraction of commit 4bc95eb (package at its defaults) gave S21 10.958 dB
at 2.44 GHz and a least S21 of 10.853 dB from 2.40 to 2.48 GHz, against
11.529 and 11.381 dB at 1.9 V. Rows s21_low_supply and
s21_band_low_supply in signoff/nahla.toml now run that point; both failed
on that design.

**Cause.** Two effects of the supply, measured apart at ff_hot:

- The stage currents. M1 fell from 5.655 to 5.388 mA and M3 from 5.019
  to 4.805 mA between 1.9 and 1.7 V (op bench). MP_1's and MP_2's drains
  sit on the replicas, at a fixed voltage, so their Vsd, and with it
  their current through channel-length modulation, followed VDD: on the
  schematic the replicas lost 3.7 %, 1.1 % of it in MN_MIR, whose drain
  also follows VDD. M1 lost 0.9 % more than its replica, because VC comes from an
  uncascoded branch too and moves M1's Vds 10 mV more than the replica's.
  Scaling IREF alone puts this share at about 0.23 dB.
- The cascodes' output resistance. With 0.2 V dropped in series with L_D1
  and L_D2 at 1.9 V, which lowers M2's and M4's Vds and nothing else, S21
  fell by 0.33 dB (0.24 dB from D1, 0.09 dB from D2). This share is the
  L 0.15 um devices' own, and no bias holds it.

**What held the fix back.** Three other figures share the corners. In the
heavy package S11 at ss_cold (-10.19 dB) moves with the gain there, and
got worse by 0.13 to 0.26 dB for every change that raised the ss_cold
currents. The input IP3 at ss_cold (-9.94 dBm over the band) rises
0.055 dB for each per cent of stage-2 current and falls 0.024 dB for each
per cent of stage-1 current. The supply current at ff_hot and 1.9 V
(10.81 mA against 11) caps the currents at the fast and hot corner.

**Attempts.** The first four are sp, op, idd, twotone and sp_heavy runs
on the extraction of 4bc95eb with the device sizes and the new devices
written into the netlist by a script (not committed), the last on the
redrawn core. Figures at ff, low passives, 85 C, 1.7 V unless named.

============================================  =======  =======  =========  ===========  ============
Change                                        S21      band     idd ffh    s11_heavy    IIP3 band
                                                                (1.9 V)    ss_cold      ss_cold
============================================  =======  =======  =========  ===========  ============
before                                        10.958   10.853   10.81      -10.19       -9.94
cascodes, pcas = VDD - I R (sink 20 uA),      11.063   10.959   not run    not run      -10.02
MN_REF and MN_MIR at L 3
cascodes, pcas = pbias - I R, MN_MIR 2.4 um   11.040   10.934   10.78      -10.05       -9.54
the same, R_SH2 8 % longer                    11.246   11.142   not run    -9.84        -9.58
cascodes, pcas = VDD - I R, MN_MIR 2.32 um,   11.154   11.047   10.98      -10.14       -9.77
MP_2 23 units
cascodes, pcas = VDD - I R (sink 10 uA),      11.209   11.104   10.87      -10.07       -9.86
MN_MIR 2.27 um, R_SH2 4 % longer (redrawn)
============================================  =======  =======  =========  ===========  ============

The first held ss_cold's currents too low, so the input IP3 there missed;
referring the cascode gate to pbias (second and third) takes away the
extra current that the fast and hot corners get from the mirror, so the
band stays under 11 dB unless the stage-2 load rises, which costs S11 in
the heavy package; the fourth leaves 0.02 mA under the supply row.

**The attempt that met the rows, left out.** The last attempt was drawn
and signed off (commit e6b4eb0, fresh-clone run of .ci/run, 1132 s,
SIGNOFF PASS for both configurations). MP_1 and MP_2 fed the replicas
through PMOS cascodes (MP_1C and MP_2C, W 48 um, L 0.5 um) whose gates sat
on pcas, 92 kohm times 10 uA under VDD, from R_PC and MN_PC, a twin of the
reference. MP_1's and MP_2's Vsd was then I(R_PC) less the cascode's Vsg,
which no longer followed VDD but still grew at the fast and hot corners.
MN_MIR was 2.27 um wide, R_C and R_C2 shorter in proportion, and R_SH2
1.74 um long. Between 1.7 and 1.9 V at ff_hot M1 moved 2.5 % and M3 1.9 %
(5.470 to 5.609 mA and 5.014 to 5.111 mA, op bench). Every row held at
every corner, with S21 11.21 dB and 11.10 dB over the band at the new
point, the supply current 10.87 mA at ff_hot and S11 in the heavy package
-10.07 dB at ss_cold.

Two runs outside CI on the same commit then showed what it cost:

- ``make package-sweep`` (8 jobs), against the sweep on b58e416 in
  doc/package_sweep.rst: S11 without coupling between the
  down-bonds went from -9.44 to -9.66 dB, S22 without coupling from -9.88
  to -9.69 dB and S22 at 0.6 nH of VSS bond from -9.46 to -9.25 dB, all at
  or past the figures of the listed miss package_range by about 0.2 dB;
  S22 at 0.5 nH of VSS bond fell from -10.05 to -9.85 dB, a new miss. The
  IIP3 figures of package_range improved by about 0.1 dB.
- ``make crossings``: S21 10.32 dB with slow transistors, fast passives and
  -40 C at 1.7 V (13.86 dB before). The cascode's Vsg is largest with slow
  transistors in the cold while R_PC is smallest with fast passives, so
  MP_1 and MP_2 kept 59 and 56 mV against a Vdsat of 104 mV and the stage
  currents fell to 2.5 and 2.3 mA; the opposite crossing left MP_2C
  155 mV against 199 mV. The span of the cascode's Vsg (0.35 V) and of
  R_PC's drop over the passives' corners is wider than the headroom that
  VB2 leaves at 1.7 V.

A change that worsens a listed miss by more than a tenth of a dB is left
out, so the circuit is the one before it, and the two rows stand unmet on
the pending list with the figures above. Referring pcas to pbias (the
second and third attempts) makes MP_1's and MP_2's Vsd I(R_PC) alone,
which moves only with the passives; those attempts were not run at the
crossings or in the package sweep, and they missed the band at 1.7 V or
S11 in the heavy package.
