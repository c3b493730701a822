Controller co-simulation not repeatable under Icarus
===================================================

**Seen.** The fresh-clone CI run of 267a86f ended SIGNOFF FAIL because the
monitor bench (signoff sim at ss_cold, schematic) read a bias_monitor error
of 427.7 mV. ATEST sat at 0.711 V against VB2 at 1.139 V, and in the VBD
window both VBD and ATEST were at 0 V, so DET_EN had never risen. The same
deck with the same cells file, run again unchanged, read 2.16 mV. The two
runs did not even take the same time steps (1359 data rows against 1335).

**Cause.** The controller ran in d_cosim through the Icarus shim installed
here (``simulation="ivlng"``). It runs vvp on a second thread beside ngspice,
so the outcome depends on how the two threads are scheduled. The same deck
then takes other time steps and can latch another mode. Note that the bias_monitor row cannot always see such a run. With
DET_EN low in the VBD window, VBD and ATEST both collapse to 0 V and read
no error.

**Fix.** The controller now runs in d_cosim through Verilator, whose shim
steps the model in ngspice's own thread. ``make rtl`` builds
build/ctl/nahla_ctl_cosim.so with ``ngspice -b -q vlnggen`` from
rtl/nahla_ctl_cosim.v, a wrapper that packs the ports into one input and one
output vector, because vlnggen reorders ports. Icarus keeps the RTL
testbenches and the reset test. Every transient bench that runs the
controller now reads each mode line at the inverters inside the blocks and
prints ``mode_errors``, which has its own row at 0. With the decode fault of
tests/faults/ctl_vbd_det_en.patch applied, the monitor bench at tt read
bias_monitor 0.663 mV (met) and mode_errors 2.

**Repeatability.** Four runs of the monitor bench at ss_cold were started
together, each in its own folder (schematic)::

   for n in 1 2 3 4; do
       signoff sim signoff/nahla.toml monitor --corner ss_cold --out build/w/rep_$n &
   done

All four read bias_monitor 2.186 mV and mode_errors 0, with 1592 data rows
each, and their run logs are identical byte for byte. A single run before
them gave the same 2.186 mV.
