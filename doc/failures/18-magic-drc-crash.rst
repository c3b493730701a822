Magic's full DRC crashing at random on the core
===============================================

**Seen.** The fresh-clone CI run of commit 3ab9770 (1306 s, SIGNOFF PASS for
nahla) ended SIGNOFF FAIL for nahla_core because the drc check could not
run: Magic exited with signal 11 while it checked the flattened core with
its full rules. The same script, run again on the same GDS, passed in 20 s.
Six runs started together crashed three times, and ten more crashed three
times after a first change.

**Cause.** A backtrace under gdb put the crash in Magic's drcTile, which
called DBSrPaintArea with an error rectangle whose top was garbage
(-1565738109) while it checked a triggered rule of 1.34 um to the left of a
tile. Both times the tile was the left edge of the VSS strap up the core's
left side (x = 28 um, 131 to 157 um tall, type 107 on its plane), which was
then metal3, metal4 and metal5 with vias over its whole length. The fault is
in Magic (8.3.629), not in the layout: the KLayout deck and the passing
Magic runs find no error there.

**Fix.** Joining the strap's metals at its ends only still crashed (three of
ten runs). The strap is now metal5 alone, 30 um wide, with a short metal3
patch where it meets the stage buses; that also lowers its resistance to
about 0.15 ohm. Magic's full DRC then passed 26 runs out of 26 (ten and
twice eight, started together) on the GDS that signoff flattens for it.
