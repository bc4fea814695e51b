Second transient in the standby bench
=====================================

The first standby run through signoff at ff_hot failed with "mismatched XSPICE/co-simulator input counts: 16/0", although the same deck had printed its currents a moment before in the same log. The read-energy bench showed the same double output in a hand run, with a second energy of 0.0003 pJ.

Cause
-----

Both benches measured with top-level .meas cards and ran the transient from a .control block. In batch mode ngspice then runs the transient a second time after the control block, to serve the .meas cards. The Icarus process behind d_cosim can run only once, so the second transient started with a sequencer of no ports, and signoff rightly refused the run.

Fix
---

Every whole-macro bench measures inside its .control block (meas, let and echo), and none has a top-level .meas card. The rerun of standby through signoff sim at ff_hot, on the schematic, gave i_array_na = 306 nA in one transient.
