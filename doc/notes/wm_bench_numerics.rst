Write-margin bench numerics
===========================

Two faults of bench/wm.sp itself were found on full runs at every corner.
Neither was a fault of the cell.

Measure at the end of the ramp
------------------------------

Q and QB were first measured with ``meas ... at=`` the stop time of the
transient. The last time point lies a rounding error before that time, so the
measure failed in all 400 runs. The deck now takes the last sample of each
vector by its index.

Forcing resistors
-----------------

The butterfly sweeps first reached Q and QB through resistors that were set
to 1e15 ohm during the ramp. At tt, 0 C, sample 38 the ramp then stopped with
"Timestep too small" at node xc.q, because a conductance far below gmin
upsets the KLU solver. The resistors were replaced by voltage-controlled
current sources with a gain of 0 during the ramp and 1 S during a sweep. A
zero gain adds nothing to the matrix, so the ramp now gives exactly the result
of the deck without forcing sources.
