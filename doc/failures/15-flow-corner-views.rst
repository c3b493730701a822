Flow corners that did not bound the range
=========================================

These figures are from the routed controller, not from a schematic: the
flow's own extraction (OpenRCX) of build/flow, timed in OpenROAD with the
flow's final SDC. No analog corner applies.

**Seen.** The first flow run took the usual pair of views for its two
corners, ss_100C_1v60 as slow and ff_n40C_1v95 as fast. It closed with
6.637 ns of setup slack at slow and 0.132 ns of hold slack at fast, so the
flow bench reported 0.132 ns. The same routed block, timed afterwards in
all four views that bound the specification's range (the check that
flow/views.tcl now makes), was worse in the two views the flow had not
loaded:

.. list-table::
   :header-rows: 1

   * - View
     - Setup slack (ns)
     - Hold slack (ns)
   * - ss_n40C_1v60
     - 6.058
     - 0.141
   * - ss_100C_1v60 (flow's slow)
     - 6.637
     - 0.291
   * - ff_n40C_1v95 (flow's fast)
     - 8.652
     - 0.132
   * - ff_100C_1v95
     - 8.671
     - 0.109

**Cause.** At 1.60 V the kit's cells are slower at -40 C than at 100 C
(temperature inversion), so the hot slow view is not the slowest. At
1.95 V the hot view left the least hold slack. Neither miss came near zero
in this small block, but the flow would have repaired against the wrong
views, and the bench would not have shown it.

**Fix.** The flow's slow corner is now ss_n40C_1v60 and its fast corner
ff_100C_1v95, the views that bind setup and hold in the table above. After
the change the flow reported 6.139 ns of setup slack at slow and 0.110 ns of
hold slack at fast, and flow/views.tcl on the new block found no view worse
than those two (ss_100C_1v60 6.690 and 0.354 ns, ff_n40C_1v95 8.672 and
0.128 ns).
