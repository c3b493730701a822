* RF pad with no devices under it
.subckt pad p vss
C1 p vss 100f
.ends pad
