Core redraw for the new stage and bias sizes: two DRC misses
============================================================

These came up while the core was redrawn with M1 alone in the isolated
p-well, the new stage 2 (C12 of two 11.7 um units, C_TAP, 30 R_S3 units)
and the bias mirror of 66 units of W 4.8 um. They are layout checks, so no
corner applies. LVS matched on the first run (98 devices and 17 ports).

**Two dummies side by side in the bias mirror.** The first ``signoff run
signoff/nahla_core.toml --only drc,lvs`` failed m1.2 (2 in KLayout) and
met1.2 (12 in Magic) where a spare dummy of the mirror stands next to the
dummy at the end of its row, in rows 1 and 4. Each dummy is generated with
metal1 along one side of its ring (``viagb 100``), 2.38 um long on the
2.43 um pitch, so two dummies side by side leave a gap of 0.05 um between
their straps. A dummy beside an active unit has no such neighbour, as the
active units carry no metal1 on their rings. The two straps are now joined
by metal1, both being on VDD.

**S1 riser beside the G1 spine.** The same run failed m2.3ab (1 in
KLayout) and met2.3b (1 in Magic) at the via stack that takes M1's left
tap spine up to the S1 spine on metal3. With M2 out of the well, the stack
moved down to just above the G1 spine, and its metal2 sat 0.23 um from the
spine, which is wider than 3 um and so asks 0.28 um. The stack moved up
0.1 um, which still leaves 0.31 um of metal1 below the lowest tap line of
M2, on VSS.

The second run passed DRC in both decks and LVS.
