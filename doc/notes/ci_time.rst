CI time on a slower machine
===========================

The clean-clone ``.ci/run`` of commit 84537f0 passed both configurations but took 8,159 s, 136 minutes, on an 8-core AMD EPYC (family 23) virtual machine. CI may take 120 minutes on whatever machine runs it, and 90 on 8 cores. Its runs printed 60,041 s of CPU time in all.

Cause
-----

Every run is slower on this machine than on the one where CI took 81 minutes (commit d3ff8d5): a pattern run took 2,571 to 3,507 s against 1,749 to 2,018 s, and an access run 441 to 567 s against 245 to 312 s. The eleven pattern runs hold 32,540 s, 54 % of the CPU time, and since there are more of them than cores, one core runs two of them in turn, 90 to 110 minutes on its own. The mismatch benches follow with 13,761 s (replica_margin and halfselect, 200 runs each), the twenty access runs with 10,112 s.

Measured so far
---------------

These runs used copies of access_fast at tt, 0 C, one to five at a time on a machine running nothing else (the pair of 293 and 245 s side by side) (signoff sim on the netlists of commit 84537f0, outside CI). ``rusage all`` after ``run`` split the deck as it is into 74 s of operating point and 208 s of transient, of which 163 s are device evaluation (5,264 iterations over 1,381 time points).

- A transient operating point, ``optran 0 0 0 20p 4n 0`` before ``run``, found the preloaded cells as set and took the run from 293 to 245 s (operating point 32 s). t_access moved by +0.05 % and replica_ratio by +0.003 %; write_ratio did not move. It is not yet in the decks: each whole-macro deck needs its pair of runs at the corner where its rows bind, as design review R17 asks.
- ``uic`` with every cell's internal nodes preloaded stopped at the first time point with a timestep too small, after a singular matrix at an internal node of an array device, also with ``rshunt=1e12``.
- ``.option bypass=1`` changed neither the iterations nor the figures.

The operating point is a quarter of an access run and less than a tenth of a pattern run, so the transient operating point saves about 2,000 s of the 60,041 s. That is not enough for 120 minutes here. What is left is the pattern runs' transient: the trtol of 1 that the d_cosim devices force (an xtrtol of 3 moved t_access by 1.0 to 1.6 %, design review R17), and the order in which the runs start.

Status
------

Open, listed in signoff/pending as ci_wall_time.
