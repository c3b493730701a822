Input device too wide for the noise budget
==========================================

**Seen.** The first input stage followed the plan's first reading: M1 of
2000 um (400 fingers of 5 um) at 5 mA, so that M1 alone gave 1.3 pF, with a
1000 um cascode. With ideal bias currents and the full input network it read
NF 3.7 dB at tt and 4.8 dB at ss_hot, against targets of 3.0 and 3.8 dB and a
limit of 5.0 dB, before any wiring resistance. These figures come from a
schematic exploration deck that was not kept.

**Cause.** At 2.5 uA/um M1 sits low in moderate inversion, and its large drain
junction and Cgd load the cascode node, so the cascode's own channel noise
reached a fifth of the output noise. The body-resistance network of the kit's
model added a quarter of M1's noise on top.

**Fix.** M1 is 1000 um (200 fingers) at 5 uA/um with a 0.81 pF gate-source MIM,
which keeps the gate capacitance at 1.47 pF for the match and the HBM divider,
and the cascode is 500 um. The same exploration gave 3.2 dB at tt and 4.0 dB at
ss_hot. The sign-off noise bench now reads the figures in the README.
