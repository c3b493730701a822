# C-only extraction of the built core for simulation, parallel fingers merged
# Run from build/layout by make layout, after nahla_core.tcl has written the GDS.
# The stage devices are drawn finger by finger (M1 alone is 200), and
# ngspice spends most of a transient on them; ext2spice merges fingers
# whose terminals and sizes are equal into one device with M, which
# simulates the same as the fingers side by side.

crashbackups stop
drc off
gds read nahla_core.gds
cellname rename nahla_core nahla_core_drawn
load nahla_core_drawn
select top cell
expand
flatten nahla_core
load nahla_core
select top cell

extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o nahla_core.spice
quit -noprompt
