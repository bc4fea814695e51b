Crossings outside the corners
=============================

The five corners pair each process with one end of each supply range: ss, sf and fs run at the bottom (1.08 V and 0.85 V) and ff at the top (1.32 V and 0.95 V). ``make crossings`` (scripts/crossings.py) runs the shortest bench of each block once, on nominal devices, at the combinations that the ranges allow and the corners leave out:

- ss at the top of each range, 0 C
- ff at the bottom of each range, 0 and 85 C
- sf and fs at the top of each range, 0 and 85 C

Each run is ``signoff sim signoff/sram64x4.toml BENCH --corner CORNER --samples 0 --at SUPPLY=V --at temp=T``, where the corner brings the process and its resistor and capacitor corners. For the whole macro the shortest bench is the access bench of each range, on the extracted array at the published clock periods (10 ns and 21 ns). For the bit cell they are snm, wm and halfselect. The cell benches take their supply from vdd_low, so they are run at the ends of both ranges.

The macro holds no kit resistor or capacitor, so the crossing of passives against transistors does not arise.

Results
-------

Every run passed. The access and halfselect runs are from the netlists of commit 55d51c3 (extracted array, schematic periphery); the snm and wm runs are from commit dcebd76's netlists and were read back from their saved logs, because the bit cell and those two decks have not changed since. The limits applied are those of the corner rows (read access at most 4 ns and 20 ns, hold SNM at least 50 mV, write margin at least 100 mV, no half-select flip), here on nominal devices rather than at mean minus 3 sigma.

.. list-table::
   :header-rows: 1

   * - Process
     - Range
     - Supply (V)
     - Temp (C)
     - Bench
     - Result
     - Figure
   * - ss
     - fast
     - 1.32
     - 0
     - access_fast
     - pass
     - t_access_ns 2.3308
   * - ff
     - fast
     - 1.08
     - 0
     - access_fast
     - pass
     - t_access_ns 2.3095
   * - ff
     - fast
     - 1.08
     - 85
     - access_fast
     - pass
     - t_access_ns 2.44
   * - sf
     - fast
     - 1.32
     - 0
     - access_fast
     - pass
     - t_access_ns 2.0439
   * - sf
     - fast
     - 1.32
     - 85
     - access_fast
     - pass
     - t_access_ns 2.2138
   * - fs
     - fast
     - 1.32
     - 0
     - access_fast
     - pass
     - t_access_ns 2.0507
   * - fs
     - fast
     - 1.32
     - 85
     - access_fast
     - pass
     - t_access_ns 2.2417
   * - ss
     - low
     - 0.95
     - 0
     - access_low
     - pass
     - t_access_ns 6.3762
   * - ff
     - low
     - 0.85
     - 0
     - access_low
     - pass
     - t_access_ns 4.7059
   * - ff
     - low
     - 0.85
     - 85
     - access_low
     - pass
     - t_access_ns 4.7813
   * - sf
     - low
     - 0.95
     - 0
     - access_low
     - pass
     - t_access_ns 4.8801
   * - sf
     - low
     - 0.95
     - 85
     - access_low
     - pass
     - t_access_ns 5.05
   * - fs
     - low
     - 0.95
     - 0
     - access_low
     - pass
     - t_access_ns 4.9574
   * - fs
     - low
     - 0.95
     - 85
     - access_low
     - pass
     - t_access_ns 5.147
   * - ss
     - low
     - 0.95
     - 0
     - snm
     - pass
     - snm_mv 435.48
   * - ss
     - fast
     - 1.32
     - 0
     - snm
     - pass
     - snm_mv 552.89
   * - ff
     - low
     - 0.85
     - 0
     - snm
     - pass
     - snm_mv 359.31
   * - ff
     - low
     - 0.85
     - 85
     - snm
     - pass
     - snm_mv 327.6
   * - ff
     - fast
     - 1.08
     - 0
     - snm
     - pass
     - snm_mv 426.26
   * - ff
     - fast
     - 1.08
     - 85
     - snm
     - pass
     - snm_mv 389.16
   * - sf
     - low
     - 0.95
     - 0
     - snm
     - pass
     - snm_mv 418.86
   * - sf
     - low
     - 0.95
     - 85
     - snm
     - pass
     - snm_mv 394.87
   * - sf
     - fast
     - 1.32
     - 0
     - snm
     - pass
     - snm_mv 535.09
   * - sf
     - fast
     - 1.32
     - 85
     - snm
     - pass
     - snm_mv 499.17
   * - fs
     - low
     - 0.95
     - 0
     - snm
     - pass
     - snm_mv 396.9
   * - fs
     - low
     - 0.95
     - 85
     - snm
     - pass
     - snm_mv 363.24
   * - fs
     - fast
     - 1.32
     - 0
     - snm
     - pass
     - snm_mv 498.24
   * - fs
     - fast
     - 1.32
     - 85
     - snm
     - pass
     - snm_mv 456.33
   * - ss
     - low
     - 0.95
     - 0
     - wm
     - pass
     - wm_mv 491.46
   * - ss
     - fast
     - 1.32
     - 0
     - wm
     - pass
     - wm_mv 689.51
   * - ff
     - low
     - 0.85
     - 0
     - wm
     - pass
     - wm_mv 431.24
   * - ff
     - low
     - 0.85
     - 85
     - wm
     - pass
     - wm_mv 438.06
   * - ff
     - fast
     - 1.08
     - 0
     - wm
     - pass
     - wm_mv 558.75
   * - ff
     - fast
     - 1.08
     - 85
     - wm
     - pass
     - wm_mv 572.02
   * - sf
     - low
     - 0.95
     - 0
     - wm
     - pass
     - wm_mv 442.38
   * - sf
     - low
     - 0.95
     - 85
     - wm
     - pass
     - wm_mv 447.77
   * - sf
     - fast
     - 1.32
     - 0
     - wm
     - pass
     - wm_mv 648.28
   * - sf
     - fast
     - 1.32
     - 85
     - wm
     - pass
     - wm_mv 660.21
   * - fs
     - low
     - 0.95
     - 0
     - wm
     - pass
     - wm_mv 534.22
   * - fs
     - low
     - 0.95
     - 85
     - wm
     - pass
     - wm_mv 540.89
   * - fs
     - fast
     - 1.32
     - 0
     - wm
     - pass
     - wm_mv 738.38
   * - fs
     - fast
     - 1.32
     - 85
     - wm
     - pass
     - wm_mv 754.24
   * - ss
     - low
     - 0.95
     - 0
     - halfselect
     - pass
     - flips 0
   * - ss
     - fast
     - 1.32
     - 0
     - halfselect
     - pass
     - flips 0
   * - ff
     - low
     - 0.85
     - 0
     - halfselect
     - pass
     - flips 0
   * - ff
     - low
     - 0.85
     - 85
     - halfselect
     - pass
     - flips 0
   * - ff
     - fast
     - 1.08
     - 0
     - halfselect
     - pass
     - flips 0
   * - ff
     - fast
     - 1.08
     - 85
     - halfselect
     - pass
     - flips 0
   * - sf
     - low
     - 0.95
     - 0
     - halfselect
     - pass
     - flips 0
   * - sf
     - low
     - 0.95
     - 85
     - halfselect
     - pass
     - flips 0
   * - sf
     - fast
     - 1.32
     - 0
     - halfselect
     - pass
     - flips 0
   * - sf
     - fast
     - 1.32
     - 85
     - halfselect
     - pass
     - flips 0
   * - fs
     - low
     - 0.95
     - 0
     - halfselect
     - pass
     - flips 0
   * - fs
     - low
     - 0.95
     - 85
     - halfselect
     - pass
     - flips 0
   * - fs
     - fast
     - 1.32
     - 0
     - halfselect
     - pass
     - flips 0
   * - fs
     - fast
     - 1.32
     - 85
     - halfselect
     - pass
     - flips 0
