Routed sequencer
================

rtl/sram_sequencer.sv goes unchanged through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2). ``flow/run.sh`` runs it in build/flow from flow/config.mk and flow/constraint.sdc, times the routed netlist with its extracted parasitics (6_final.spef) in OpenSTA through flow/timing.tcl, and prints the figures of the sequencer_flow bench. The bench runs once, with no analog corner, because the flow itself times the slow and the fast Liberty. ``make flow`` runs the same script.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Liberty
     - the kit's sg13g2_stdcell slow_1p08V_125C and fast_1p32V_m40C (CORNERS = slow fast), typ_1p20V_25C for synthesis
   * - Die and core
     - 100 um by 100 um, core 65 um square inside the platform's 17.5 um ring margin
   * - Clock tree
     - CTS_CLUSTER_SIZE 8 (the Liberty's fanout limit), CTS_BUF_DISTANCE 100 um
   * - Routing
     - tracks on the cells' 0.48 by 0.42 um grid on Metal1 to Metal5, global-route layer adjustment 0.3
   * - Repair margins
     - 0.05 ns on setup and on hold
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells

The SDC times the sequencer at the fast range's published minimum period of 10 ns, with a 5 % derate on early and late paths. The port constraints follow the macro.

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Reason
   * - RST_N, EN, WE, MODE, A, D
     - input delay 5 ns (max) and 0 ns (min) against CLK at its pin, 100 ps edges
     - The whole-macro benches change these pins half a period from the edge. A minimum of 0 makes the hold time at the pins zero or less, so the chip can change them right after the edge
   * - GO, RA, COL, DIN, WRITE, MODE_LOW
     - output delay 8.8 ns (max), so each must arrive within 1.2 ns of CLK at its pin, and 0 ns (min)
     - The read access at ss_cold left about 0.8 ns for the launch between the deck's two buffers, and 1.2 ns covers the launch with both buffers
   * - Same outputs
     - loads of 4.3 fF (GO), 4.6 fF (RA), 36.4 fF (COL), 1.4 fF (DIN), 34.7 fF (WRITE) and 1.4 fF (MODE_LOW)
     - The gates that each line drives in netlist/ at 8 fF/um2 of area and 0.5 fF/um of width (the kit inverter's 1.5 fF per um of width), and the core netlist's 26.2 fF wire on each COL line
   * - DONE
     - set_max_delay 1.5 ns with -ignore_clock_latency into every register, no hold check
     - DONE comes from the replica timer and is asynchronous to CLK. It clears GO and gates ``start``, so its paths into the D and clear pins are bounded on their own

OpenSTA leaves a flip-flop's clear arcs untimed unless they are enabled before the design is linked, and ORFS does not enable them. The flow therefore does not time DONE to the fall of GO, or reset_pipe's clear of the other registers (which ends an access with GO already low). flow/timing.tcl links the design a second time with clear arcs on and reports DONE to GO falling.

Results
-------

The figures below are from ``signoff sim signoff/sram64x4.toml sequencer_flow --corner tt`` and ``make launch`` on this revision, both on the routed netlist of the same flow run (52 s and 64 s of wall time in two runs on two cores, 99 cells, 1,754.5 um2 of cells without fill).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow Liberty
     - Fast Liberty
   * - Worst setup or hold slack, 5 % derate
     - 0.167 ns
     - 0.124 ns
   * - Detailed-route violations
     - 0
     -
   * - Skew: latest of RA, COL, DIN, WRITE and MODE_LOW behind the earliest rise of GO
     - 0.284 ns
     - 0.119 ns

The skew is COL's latest arrival behind GO's earliest rise. COL and WRITE carry the heaviest loads (36.4 and 34.7 fF) behind sg13g2_buf_1 output buffers.

Datasheet timing
~~~~~~~~~~~~~~~~

All pin figures are against CLK at its pin, with the 5 % derate, from ``make launch`` (flow/timing.tcl with each Liberty). Setup and hold are the worst bit of each pin.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - Slow (1.08 V, 125 C)
     - Typical (1.2 V, 25 C)
     - Fast (1.32 V, -40 C)
   * - A setup, hold
     - 1.630, -0.512
     - 1.024, -0.314
     - 0.686, -0.219
   * - D setup, hold
     - 0.832, -0.513
     - 0.528, -0.314
     - 0.351, -0.219
   * - WE setup, hold
     - 0.832, -0.543
     - 0.528, -0.330
     - 0.351, -0.231
   * - EN setup, hold
     - 1.423, -0.499
     - 0.900, -0.316
     - 0.599, -0.217
   * - MODE setup, hold
     - 0.833, -0.545
     - 0.529, -0.331
     - 0.352, -0.231
   * - RST_N setup, hold (recovery, removal)
     - 1.695, -0.379
     - 1.074, -0.241
     - 0.713, -0.166
   * - CLK to GO rising, latest and earliest
     - 0.816, 0.718
     - 0.530, 0.466
     - 0.358, 0.314
   * - CLK to RA
     - 0.840, 0.705
     - 0.545, 0.455
     - 0.367, 0.310
   * - CLK to COL
     - 1.002, 0.821
     - 0.648, 0.526
     - 0.433, 0.357
   * - CLK to DIN
     - 0.819, 0.695
     - 0.531, 0.449
     - 0.358, 0.306
   * - CLK to WRITE
     - 0.943, 0.810
     - 0.612, 0.519
     - 0.411, 0.353
   * - CLK to MODE_LOW
     - 0.795, 0.693
     - 0.517, 0.448
     - 0.349, 0.305
   * - DONE rising to GO falling
     - 0.774
     - 0.500
     - 0.339

Every hold time is negative, so the pins may change at the CLK edge. A setup is well inside the 5 ns that the benches give.

Launch table
------------

bench/cosim/launch_table.svh is written by ``make launch`` (scripts/launch/launch.py). An entry keeps its meaning: the delay that the sequencer adds between the output of the deck's CLK pin buffer and the input of the deck's GO control buffer, both sg13g2_buf_1 and both simulated by the deck.

In the routed netlist the same span runs from the CLK pin through the clock tree, the GO flip-flop and the GO output buffer to the GO pin. The deck's two buffers take the place of the routed netlist's clock root and output buffer, so an entry is the routed CLK pin to GO pin delay (rising, no derate, the GO load above) less the delays of the two kit buffers, read from the same Liberty. The pin buffer is taken at the 100 ps CLK edge of the SDC and the table's least load (it drives only the adc_bridge), and the control buffer at the dac_bridge's 6 ps edge and the GO load. The deck's chain from CLK to the core is then the routed delay, with nothing counted twice. The derate is left out because the benches simulate a corner, not a sign-off bound.

The low range has no Liberty. Its entry is the fast range's entry times the ratio of the kit flip-flop and buffer (scripts/launch/launch_low.sp) in ngspice at the corner's process, at ``vdd_low`` over ``vdd``, the larger ratio of 0 and 85 C. This keeps the routed clock tree and output buffer in the low range, which a flip-flop deck alone lacks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast (ns)
     - Routed CLK to GO, buffers (ns)
     - Low (ns)
     - Ratio (0 C)
   * - tt
     - 0.367
     - 0.505, 0.084 and 0.054 (typical)
     - 0.797
     - 2.172
   * - ss_cold
     - 0.578
     - 0.777, 0.117 and 0.083 (slow)
     - 1.349
     - 2.336
   * - ff_hot
     - 0.242 (applied as 0.315)
     - 0.341, 0.061 and 0.038 (fast)
     - 0.499
     - 2.059
   * - sf_cold
     - 0.578
     - as ss_cold
     - 1.171
     - 2.028
   * - fs_hot
     - 0.578
     - as ss_cold
     - 1.218
     - 2.110

The kit has no skewed Liberty, so sf and fs take the slow one, as before. Against the former table the fast-range launch grew by 0.182 ns at ss_cold, sf_cold and fs_hot and by 0.106 ns at tt, and the low-range launch by 0.19 to 0.60 ns. The whole-macro benches have not been rerun with the new table.

Window around DONE's fall
-------------------------

A CLK edge close to DONE's fall is neither surely taken nor surely ignored (design review, R18). The table gives, for each range and process, the window ``DONE fall - BEFORE <= edge <= DONE fall + AFTER`` at the sequencer's DONE pin, with the edge at the CLK pin.

For the fast range, flow/timing.tcl removes DONE's exceptions and times its fall as an input at the CLK edge. An edge later than the period less the worst setup or recovery slack finds every register ready to load (AFTER), and one earlier than the worst hold or removal slack finds every register still holding (BEFORE, negated). The paths are those from DONE into the registers' D pins (through ``start``) and into GO's clear pin, with the 5 % derate. The routed window starts after DONE's fall at every Liberty (0.029, 0.064 and 0.012 ns after it at typical, slow and fast), and the table widens it back to the fall, so BEFORE is 0.

The low range's window is the fast range's times the launch ratio of the corner and a margin of 25 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast BEFORE, AFTER (ns)
     - Low BEFORE, AFTER (ns)
   * - tt
     - 0, 0.642
     - 0, 1.744
   * - ss_cold
     - 0, 1.017
     - 0, 2.969
   * - ff_hot
     - 0, 0.413
     - 0, 1.062
   * - sf_cold
     - 0, 1.017
     - 0, 2.577
   * - fs_hot
     - 0, 1.017
     - 0, 2.681

Skew against the skew bench
---------------------------

The skew bench delays RA, COL, DIN and WRITE behind GO by 0.49 ns at ss_cold, 1.08 V and 0 C (CI run of commit d3ff8d5), and its row asks for at least 0.3 ns. The routed skew is 0.284 ns with the slow Liberty at 125 C and the 5 % derate, so it fits inside the applied skew with 0.21 ns to spare. MODE_LOW is not delayed in the skew bench, and its routed lateness behind GO is 0.077 ns. The flow times 1.08 to 1.32 V only. Scaled by the ss ratio of 2.336, the skew would be about 0.66 ns at 0.85 V, beyond the 0.49 ns that the fast-range skew run applies, which bears on the low-range skew run of R19.
