Transient benches slowed by a finger-by-finger netlist
======================================================

**Seen.** Magic's extraction of the drawn core lists every finger as a
device of its own: 633 transistors and resistors against about 90 in the
schematic, with M1 alone as 200 nfets of 5 um. A copy of the schematic with
M1 to M4 split the same way (not kept) ran the det bench at tt for more than
19 minutes of CPU time before it was stopped, against about 4.3 minutes on
the schematic. With fifteen det runs in CI (five corners and ten mismatch
samples) and four more transient benches at every corner, CI would have
run far past its 30 minutes.

**Cause.** ngspice evaluates each finger's BSIM4 model at every time step,
although the fingers of one device share their nets once the wiring
resistance is left out.

**Fix.** The project makes its own C-only extraction (layout/extract.tcl):
Magic flattens the core, extracts it as signoff does, and ext2spice merges
fingers with equal terminals and sizes into one device with M. The netlist
keeps every capacitance of the finger-by-finger one (9124 fF in both) and
holds 187 devices. signoff matches it against the schematic and reads it in
place of its own (the extracted key of nahla_core). The det bench at tt then
took 4.4 minutes. Fingers that are merged share one mismatch draw, as the
copies made with m in the schematic already did.
