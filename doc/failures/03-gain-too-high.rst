Gain far above the budget
=========================

**Seen.** With both tanks resonant and undamped the two stages gave 31 to 38 dB
of S21 at tt in a schematic exploration deck with ideal bias currents (not
kept), against a target of 15 dB and a stretch IIP3 of -10 dBm that
such gain would put out of reach.

**Cause.** The Q = 12 coils at 8 nH give tank resistances near 1.5 kohm, and
neither stage had any loss or feedback to set its gain.

**Fix.** R_SH1 (1 kohm) across L_D1 and 80 ohm of source degeneration in
stage 2 (R_S3, mirrored by five units in the replica). The loaded tank Q
also makes the gain and the centre frequency move less over corners.
