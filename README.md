# sram64x4

sram64x4 is a 256-bit synchronous SRAM hard macro for the IHP SG13G2 process, built from sg13_lv transistors. It stores 64 words of 4 bits in 16 rows of 16 half-select-free 11T cells. The four bits of a word sit in four different column groups (bit b of the word at column select c is in physical column 4b + c), so an upset of up to four adjacent cells corrupts at most one bit of any word. One rising CLK edge starts each access. MODE selects the fast range (1.08 to 1.32 V, read access at most 4 ns) or the low-voltage range (0.85 to 0.95 V), and both ranges cover 0 to 85 C.

Reads go through a decoupled two-transistor buffer onto a single-ended read bitline (RBL). A replica bitline times every access, so the word line, the sense-enable pulse and the precharge are ordered inside the macro and not by the clock.

The datasheet, doc/datasheet.md, gives the pins, operating conditions, timing, power, margins, area and views for the engineer who places the macro.

## Block diagram

```
 CLK A[5:0] D[3:0] WE EN MODE RST_N                                  Q[3:0]
   |                                                                    ^
 +-v------------------------------------+                               |
 | sram_sequencer (SystemVerilog)       |<----------- DONE -------+     |
 +--+--------+------------+-------------+                         |     |
    |RA[3:0] |GO WRITE    |COL[3:0] DIN[3:0] WRITE   MODE_LOW     |     |
 +--v--------v-+   +------v-----------+         +-----v-----------+-+   |
 | row_decoder |   | write_driver     |  STOP   | replica_timer     |   |
 | 4-to-16,    |<--| RBL write drive, |<--------| detector, delay,  |   |
 | WL, VVSS,   |   | then WLA/WLB     |-------->| STOP, SAE, PRE_N, |   |
 | RWL drivers |   +--+--------+------+WRITE_END| DONE              |   |
 +--+------+---+      |WLA/WLB |RBL             +--^-------+--------+   |
    |WL    |VVSS      |        |      PRE_N, SAE   |RBL_REP|            |
    |      |          |        |   +---------------+-------v--------+   |
    |      |          |        |   | read_column: precharge, skewed |---+
    |      |          |        |   | sense, 4:1 mux, output latch   |
    |      |          |        |   +---------------^----------------+
 +--v------v----------v--------v-------------------+RBL--------------+
 | sram_array: 16 x 16 bit cells and a strapped replica column of 16  |
 +--------------------------------------------------------------------+
```

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 2c3cd16 (`signoff run` of both configurations, whole, with an empty HOME). Both signoff/sram_array.toml and signoff/sram64x4.toml ended SIGNOFF PASS, and the four planted faults were caught. signoff/pending lists three items of the project's own, which gate nothing: the mismatch bench's cost (Simulation cost), the redrawn cell's WL and RBL wire above the 12 fF and 8 fF aimed at, and the fast range's read access above the 3.6 ns that the redrawn array was budgeted at (doc/design_review.rst, R21). The whole-macro rows ran on the array as extracted from its layout (capacitance only) with the schematic periphery and its estimated wires, and the sequencer in d_cosim with the routed launch of each corner. The bit-cell rows (snm, wm, halfselect) and the mismatch bench ran on the schematic. The worst value over the corners (tt, ss_cold, ff_hot, sf_cold, fs_hot) and temperatures that each row names is shown. The commits after 2c3cd16 change documents and the project's own rows of signoff/pending, except 19493be, which has the bench generator take the window table's path and corner list from scripts/launch; the decks it writes are unchanged, and the unit tests passed on it, but CI was not run again.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| Functional pattern, fast range, typical corner | 0 failures | 0 | tt | met, extracted array |
| Functional pattern, fast range, every corner | 0 failures | 0 | all five corners | met, extracted array |
| Functional pattern, low-voltage range, every corner | 0 failures | 0 | all five corners | met, extracted array |
| Functional pattern at 0.80 V, ss_cold, 30 ns clock (stretch) | 0 failures | 0 | ss_cold | met, extracted array |
| Read access, fast range | at most 4 ns | 3.686 ns | ss_cold, 85 C | met, extracted array |
| Read access, fast range (stretch) | at most 2.5 ns | 3.686 ns | ss_cold, 85 C | missed, extracted array (stretch, gates nothing) |
| Read access, low-voltage range | at most 20 ns | 9.384 ns | ss_cold, 0 C | met, extracted array |
| Hold SNM at 0.85 V, mean minus 3 sigma of 40 samples | at least 50 mV | 296 mV | ff_hot, 85 C | met, schematic cell |
| Write margin at 0.85 V, mean minus 3 sigma of 40 samples | at least 100 mV | 338 mV | sf_cold, 0 C | met, schematic cell |
| Half-select flips at 0.85 V, 40 samples | 0 | 0 in 200 runs | all five corners | met, schematic cell |
| Array standby current, ff, 85 C, 0.95 V | at most 500 nA | 300 nA | ff_hot | met, extracted array |
| Read energy, tt, 1.2 V, 27 C | at most 2.5 pJ | 2.343 pJ | tt | met, extracted array |
| Model read access against the extracted macro (model_agreement) | at most 15 % | 0.488 % (model 5.8060 ns, macro 5.8345 ns, low range); 0.226 % fast (2.3270 and 2.3323 ns) | tt, 27 C | met, model against extracted array |
| Sequencer bench on the model (sequencer_bench) | 0 failures | 0 in 3,864 accesses | tt | met, model |
| Reset test in Icarus (sequencer_reset) | 0 unknowns | 0 | tt | met, model |
| Routed sequencer, slack with a 5 % derate (sequencer_slack_slow, sequencer_slack_fast) | no negative slack | 0.167 ns slow, 0.124 ns fast | fast | met, routed |
| Routed sequencer, route violations (sequencer_route) | 0 | 0 | | met, routed |

The project adds rows of its own on the same runs:

| Row | Limit | Result | Status |
|---|---|---|---|
| replica_ratio, word line to STOP over word line to the slowest discharging sense output, nominal devices (access benches) | at least 1.2 | 1.74 fast (ss_cold, 0 C), 2.14 low (ss_cold, 0 C) | met, extracted array |
| write_ratio, word-line pulse over the slowest written cell's flip (access benches) | at least 1.2 | 4.81 fast (sf_cold, 0 C), 4.58 low (sf_cold, 85 C) | met, extracted array |
| write_end_margin, the last written column line below a tenth of the supply to the precharge turning on (access benches) | at least 0 ns | 0.183 ns fast (ff_hot, 0 C), 0.362 ns low (ff_hot, 85 C) | met, extracted array |
| ready_margin, the published period less the write's DONE fall after CLK and the window after it (access benches) | at least a tenth of the period | 1.253 ns of 10 ns fast (ss_cold, 85 C), 2.931 ns of 23 ns low (ss_cold, 0 C) | met, extracted array |
| replica_ratio over mismatch, one column beside the replica column, mean minus 3 sigma of 40 samples | at least 1.2 | 1.250 fast (ss_cold), 1.350 low (ss_cold) | met, schematic column with the drawn array's line loads |
| write_ratio over mismatch, the same bench | at least 1.2 | 5.35 fast (ss_cold), 4.57 low (ss_cold) | met, the same |
| model_sweep: the model's access harness at every entry of its timing table at the published periods | 0 flags, 0 read errors | 0 and 0 in 22 entries | met, model |
| reset_write at tt: unaddressed cells kept, word old or new whole, read after the reset correct | 0 failures | 0 | met, extracted array |
| skew at ss_cold: RA, COL, DIN and WRITE behind GO, a write and two reads, every cell checked | 0 failures, skew at least 0.3 ns | 0 failures at a skew of 0.496 ns | met, extracted array |
| skew_low at ss_cold, 0.85 V: the same with the routed skew scaled to 0.85 V | 0 failures, skew at least 0.8 ns | 0 failures at a skew of 0.934 ns | met, extracted array |
| The routed sequencer's largest skew of RA, COL, DIN, WRITE or MODE_LOW behind GO (sequencer_flow) | inside the skew that the skew run holds | 0.2845 ns slow, 0.1191 ns fast, against 0.496 ns held | met, routed |
| Hold current of the drawn array alone, extracted, at tt, ss_cold and ff_hot (signoff/sram_array.toml) | at most 500 nA | 276 nA (ff_hot, 0.95 V) | met, extracted |
| check-model: the committed stage table against a fresh characterisation at tt, both ranges (`make check-model`) | within 2 % | every stage equal to four digits | met, extracted array |

The fast-range access at ss_cold and 85 C leaves 0.314 ns under 4 ns. It was 3.745 ns with the first drawn cell (CI run of commit 84537f0), and 3.765 ns with that cell and the write ended by logic (sim). The read energy is 6.3 % under its limit, against 2.408 pJ with the first drawn cell. The smallest write-end margin is at ff_hot, where the written lines fall fastest against the dummy line's sense; ss_cold keeps 0.47 ns (fast) and 0.99 to 1.16 ns (low).

At the tt corner the read access is 2.28 ns at 0 C and 2.44 ns at 85 C in the fast range, and 5.80 ns and 5.87 ns in the low range (access_fast and access_low, same CI run). The pattern runs at tt and 27 C gave 2.37 ns and 5.91 ns as their slowest reads, at the looser tolerance of the pattern decks. The standby bench also prints the current of the whole macro, VDD and VDDA together: 1,332 nA at ff_hot and 0.95 V. The datasheet lists the read access of every corner. The crossings of the ranges that the corners leave out are in doc/crossings.rst, on the first drawn cell.

### Simulation cost

The whole-macro decks integrate with the trapezoidal rule, which moved no figure by more than 0.55% against gear except write_ratio, which moved by 1.1% (doc/notes/trapezoidal_integration.rst). Every whole-macro deck except standby finds its operating point by a 2 ns transient from its preload, and standby keeps a true one. ngspice holds its time-step tolerance at 1 in a deck with XSPICE devices. The pattern decks, whose rows count failures and hold no timing, loosen it to 3 in the fast range and 2 in the low range, where 3 stopped a run with a timestep too small. Every deck that times the macro keeps 1 (doc/notes/ci_time.rst). CPU times below are from the clean-clone CI run of commit b0b7686, with eight runs sharing the eight cores of an AMD EPYC (family 25) virtual machine.

| Bench | Runs in CI | CPU time of one run |
|---|---|---|
| pattern_fast | 5 | 1,654 to 1,728 s (tt 1,654 s) |
| pattern_low | 6 | 1,959 to 2,238 s (tt 2,238 s) |
| access_fast, access_low | 20 | 274 to 421 s |
| energy, standby | 2 | 266 and 241 s |
| reset_write, skew, skew_low | 3 | 298, 339 and 412 s |
| model (stage benches, both access runs of the macro at tt, and the model in Icarus) | 1 | 839 s |
| replica_margin | 200 | 29.2 to 49.6 s |
| halfselect | 200 | 18.7 to 33.3 s |
| snm, wm | 800 | 0.34 to 0.85 s and 0.52 to 1.37 s |
| sequencer_bench, sequencer_reset, model_sweep | 3 | Icarus, seconds |
| sequencer_flow | 1 | not timed |
| `make check-model` (stage benches at tt) | 4 | 58 and 66 s for the core benches of the two ranges; the buffer benches print no CPU time |
| array_hold (signoff/sram_array.toml) | 3 | 13.5 to 17.1 s |

The `.ci/run` of commit 2c3cd16 took 5,936 s, 99 minutes, on an 8-thread Intel Xeon at 2.0 GHz, and its runs printed 43,695 s of CPU time in all (the sum of every cpu_s, which `.ci/run` prints after the wall time). That is over the 60 minutes that CI must keep on 8 cores, and it is listed in signoff/pending. The machine, not the design, doubled the time: the unchanged bit-cell decks (snm, wm) ran 1.7 to 2.7 times as long as in the CI run of commit b0b7686, which took 52 minutes and 22,884 s of CPU on an 8-core AMD EPYC (family 25). On this machine, side by side, access_fast at tt and 0 C took 337 s of CPU on commit 2dccd2c and 315 s on 2c3cd16, and two replica_margin samples at ss_cold 38.5 to 39.4 s on both, so the design itself runs no slower than before. The eleven pattern runs hold 48 % of the CPU time, and the run counts are set by the locked rows. doc/notes/ci_time.rst has the measurements. The mismatch bench's runs take 1.5 to 2.3 times the 10 s aimed at on the faster machine (pending row replica_margin_cost).

### Wire loads

The array is simulated as extracted from its layout, with capacitance only. The periphery is schematic, and sram_core.sp adds estimated wire capacitance at 0.2 fF/um on the lines that run between the blocks along the drawn array (56.2 by 54.2 um): 11.2 fF on PRE_N, SAE, each COL line and GO_CORE, which cross the array's width, 2 fF on RWL and 4 fF on STOP, because the replica column and the timer sit beside the row decoder, and 12 fF on WRITE_END, which runs from the far row to the timer. The write driver's dummy WLA line carries the drawn wire of the heavier column line (18.7 fF, WLA0). Wires inside a periphery block are not estimated.

## Layout

The bit-cell array and its replica column are drawn by one Magic script, layout/sram_array.tcl, from the kit's sg13_lv device generators (`make layout` writes build/layout/). The cell has three device rows between its VSS and VDDA rails: the read stack (MR1 and MR2), the storage and access row (MNL, MAL, MAR and MNR) and the pmos row. Devices share their diffusion: X, VL and VR carry no contact, MNL and MAL share the Q contact, MAR and MNR share QB, and MP1 and MP3 share VDDA. The generator contacts both ends of every device, so the script erases the shared end of a generated device and paints the node itself. WL and VVSS run across on Metal3. WLA runs down on Metal2, and WLB and RBL on Metal4, because WLA and WLB side by side on Metal2 coupled 13 fF (doc/notes/array_column_coupling.rst). VSS and VDDA are Metal1 rails on the cell edges, shared by mirrored rows, and every row carries its own substrate tie strip under VSS and well tie strip under VDDA. The bit cells have no Metal2 track to spare, so the replica column straps the rails of all rows together (doc/notes/array_rail_straps.rst).

| Figure | Value | Source |
|---|---|---|
| Cell pitch | 3.305 um x 3.39 um (11.20 um2) | layout/sram_array.tcl |
| Array outline (256 cells and 16 replica cells) | 56.2 um x 54.2 um, 3,047 um2, 11.9 um2 a bit | the same |
| Array area as signoff measures it, N-well overhang included | 3,111 um2 | CI run of commit 2c3cd16, signoff/sram_array.toml |
| Array wiring capacitance | 1,369 fF | the same run, capacitance-only extraction |
| Hold current of the array alone, ff, 85 C, 0.95 V, RBLs precharged | 276 nA (limit of the array row: 500 nA) | the same run, extracted |

The extracted wire of the lines that the periphery drives, each the sum of the capacitors on that net (signoff run of signoff/sram_array.toml, commit 3bf512a), is WL0 20.75 fF, VVSS15 10.54 fF, WLA0 18.70 fF, WLB0 17.80 fF, RBL0 11.34 fF, RWL 8.62 fF and RBL_REP 10.97 fF. WL0 and RBL0 stay above the 12 fF and 8 fF aimed at (design review R21, listed in signoff/pending), because WL needs a Metal2 line in every cell to join the gates of MR2 and MP2, and RBL a via stack at every MR1 drain (doc/notes/straight_wl_poly.rst).

signoff/sram_array.toml of kind analog gives the array's own verdict: zero DRC errors in the kit's KLayout deck, an LVS match of the bit cell, the replica cell and the array, and the hold-current row at tt, ss_cold and ff_hot. A planted fault that leaves out the via from MR1's drain to RBL must fail its LVS, and does.

signoff/sram64x4.toml gives the array the same layout, so every whole-macro bench simulates the extracted array. scripts/gen_array.py types the schematic array out flat, with each cell's inner nets named as the extraction names them (xr0c0_q for Q of row 0, column 0), so one bench probes both. A preload or probe that misses a net is an ngspice error, and signoff voids such a run.

### Rule figures

The kit's DRC in signoff/sram_array.toml gives the verdict on every rule. For the datasheet, layout/measure_rules.py also measures two rules and prints their figures as `name = number` lines. It takes the layer numbers from the kit's sg13g2.lyp under `PDK_ROOT`, so the kit must be installed. `make rules` runs it on build/layout/sram_array.gds, and `make test` includes it, so every CI log shows the figures. You can run it on any GDS with `python3 layout/measure_rules.py GDS [TOPCELL]`. It exits with 1 on a violation and with 2 when it cannot measure (no file, an unreadable file, no such top cell, no N+ area or no tie).

A substrate tie is P+ active outside N-well with a contact under Metal1. A wide line is the part of a Metal1 shape wider than 0.3 um, or of a Metal2 to Metal5 shape wider than 0.39 um, and a space counts only where the two shapes run side by side for more than 1 um.

| Rule | Limit | Array |
|---|---|---|
| LU.b, farthest point of N+ active outside N-well from a substrate tie | at most 20 um | 1.76 um |
| M1.e, space beside a wide Metal1 line | at least 0.22 um | 512 wide lines, none with a neighbour within 2.0 um over more than 1 um |
| Mn.e, space beside a wide Metal2 to Metal5 line | at least 0.24 um | no wide line |

The figures are from `make rules` on the layout that `make layout` draws from this revision's layout/sram_array.tcl. The tie strips have gaps beside MR1, MR2 and MP2, which would otherwise sit too close to the rails, so the farthest N+ point is 1.76 um from a tie (doc/notes/bitcell_tie_gaps.rst).

### Pictures

`make pictures` runs layout/pictures.py, which draws the bit cell (doc/layout_bitcell.png) and the bottom left corner of the array (doc/layout_array_corner.png) from build/layout/sram_array.gds with KLayout and the kit's layer colours. The corner shows the replica column, the first two real columns, the substrate tie strips under VSS and the well tie strip under VDDA. CI does not run it, so rerun it after a change to the layout and commit the pictures.

![Bit cell](doc/layout_bitcell.png)

![Corner of the array with the replica column](doc/layout_array_corner.png)

## Getting started

You need the machine's EDA tools (ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`) and the sign-off command `signoff`, which is part of this machine and not of this repository.

```
make          # builds the netlists and the sequencer, runs the typical functional pattern
make test     # unit tests and the whole sign-off, as CI runs them
```

`make sim BENCH=access_fast CORNER=ss_cold` runs one bench at one corner while you work. `make benches` retypes the whole-macro benches after a change to scripts/gen_benches.py. Where a bench checks every cell (pattern, reset_write, skew, skew_low), it types the expected memory one row a line and checks it in a loop over rows and columns in its control block.

`signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which CI prints.

## Timing

Each access runs from one rising CLK edge to DONE's fall. The sequencer raises GO, the replica timer raises DONE once the precharge has restored the bitlines, and the sequencer then drops GO. GO's fall resets every chain of the timer at once, and DONE falls two gates later. The macro is ready for the next access when GO and DONE are both low, and a rising CLK edge that comes while it is busy is ignored whole: no input is sampled and no register changes.

| Range | Minimum clock period | Minimum CLK low time | Measured minimum at ss_cold |
|---|---|---|---|
| Fast (1.08 to 1.32 V) | 10 ns | 5 ns | 9.00 ns |
| Low-voltage (0.85 to 0.95 V) | 23 ns | 11.5 ns | 20.5 ns |

`make cycle` bisects the clock period of each range with the access bench at ss_cold, at 0 and 85 C, on the extracted array with the routed sequencer's launch, and confirms the minimum at ff_hot (doc/timing.rst lists every step, on commit d7ee69b). A period passes when both reads hold their data and the next edge clears the sequencer's window after the write's DONE fall. The published period adds at least 10 % to the measured minimum, and the ready_margin rows check it at every corner and temperature. The low range went from 22 to 23 ns when the write came to end by logic (doc/notes/low_range_period.rst). Every whole-macro bench runs at the published period except the low range's functional pattern, which keeps 30 ns.

Read access is timed from CLK at the macro pin crossing half the supply to the last Q bit crossing half the supply. Q changes only while SAE is high in a read and holds its value through writes and idle cycles.

GO enters the core through a rise delay (go_delay), so RA, COL, DIN and WRITE may arrive up to about 0.5 ns after GO at ss, 1.08 V and 0 C (the skew bench), and up to about 0.9 ns after it at ss, 0.85 V and 0 C (the skew_low bench). The routed sequencer's own skew is 0.284 ns with the slow Liberty. A reset or DONE ends an access without that delay.

The write margin (wm) is VDD minus the WLA level at which the cell flips during a slow ramp. A cell that does not flip is scored as minus the side of its surviving lobe in write bias, so the figure is zero or below and still varies with mismatch.

## Sequencer launch delay

The sequencer runs in Icarus through ngspice's d_cosim in the whole-macro benches, so its launch (CLK to GO and the other controls) is the one delay of an access that is not simulated as transistors. The wrapper in bench/cosim takes the launch of the corner and range that the deck runs at from bench/cosim/launch_table.svh, which `make launch` writes from the routed sequencer (`make flow`, below). An entry is the routed CLK pin to GO pin delay in OpenSTA, less the two kit buffers (sg13g2_buf_1) that the deck simulates on the CLK pin and on GO in place of the routed clock root and output buffer. The low range has no Liberty, so its entry is the fast range's times the ngspice ratio of the kit flip-flop and buffer at the corner's low and fast supplies.

| Corner | Fast range (ns) | Source | Low range (ns) | Ratio |
|---|---|---|---|---|
| tt | 0.367 | routed, typical Liberty | 0.797 | 2.172 |
| ss_cold | 0.578 | routed, slow Liberty | 1.349 | 2.336 |
| ff_hot | 0.242, applied as 0.315 | routed, fast Liberty | 0.499 | 2.059 |
| sf_cold | 0.578 | routed, slow Liberty | 1.171 | 2.028 |
| fs_hot | 0.578 | routed, slow Liberty | 1.218 | 2.110 |

The kit has no skewed Liberty, so sf and fs take the slow one. No launch can be shorter than the d_cosim delay (300 ps) plus the bridges (15 ps), which must be at least the bench's time step, so the fast-range launch at ff_hot is applied longer than the table. The same file gives the window around DONE's fall in which a CLK edge is neither surely taken nor surely ignored, for each range and corner. doc/notes/routed_sequencer.rst has the details, and doc/notes/launch_per_corner.rst the former table.

The buffers on the d_cosim ports run from their own supply in the benches, and their current is not counted in the read energy.

## Timed model

model/sram64x4.sv is the model of the macro for logic and system simulation. It has the macro's pins, with VDD and VDDA as real-valued ports, and the parameters CORNER (tt, ss_cold, ff_hot, sf_cold or fs_hot) and TEMP in C. It contains rtl/sram_sequencer.sv unchanged and a timed model of the transistor core, model/sram_core_model.sv, which holds the 64 words. Compile it with Icarus Verilog:

```
iverilog -g2012 -I bench/cosim -I model rtl/sram_sequencer.sv model/sram_core_model.sv model/sram64x4.sv YOUR_BENCH.sv
```

Every sequencer output reaches the core one launch later, taken from bench/cosim/launch_table.svh for the process of CORNER and the range of MODE_LOW, plus the CLK and GO buffers of the stage table, and DONE reaches the sequencer at once. The core then runs each access through the stages of model/sram_timing_table.svh for its corner, range and temperature, interpolated linearly between the two nearest temperatures:

| Event | Time |
|---|---|
| Word line | GO at the core + decoder, + write_lead in a write (a write stores here) |
| STOP | word line + replica |
| SAE | STOP + sense |
| Q (reads only) | SAE + output |
| DONE rises | STOP + done |
| DONE falls | GO falling at the core + rest |

The read access is therefore launch + buffers + decoder + replica + sense + output. A reset that drops GO in the middle of an access cuts every stage that has not started, so a write stores its word whole or not at all.

Q goes unknown, and the model prints the cause once, when VDD lies outside the range that MODE selects, when VDDA differs from VDD by more than 5 mV, or when the table has no entry for the corner, range and temperature. A rising CLK edge with EN high inside the window around DONE's fall (design review R18, the WINDOW entries of the launch table) is flagged as well: Q goes unknown, and when either the ending access or the new one is a write, so does every word at a bitwise mix of the two rows and at either column select.

`make sequencer` runs the two Icarus benches on the model at tt. sequencer_bench drives random reads and writes in both ranges at the published minimum cycle, with edges while busy, EN-low cycles, range changes, resets at random points and edges inside DONE's fall window, and compares every Q with a reference memory. sequencer_reset starts from unknown registers and counts the outputs that are ever unknown after a two-edge reset: GO, RA, COL, DIN, WRITE, MODE_LOW and DONE from the release of RST_N, and Q from the completion of the first read, since Q has no defined value before it. bench/model/model_access_tb.sv repeats the accesses of the access benches on the model and prints its read access.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | input | The rising edge samples the inputs and starts an access |
| EN | input | Access enable. With EN low the macro holds its data and the RBLs stay precharged |
| WE | input | 1 writes D to the addressed word, 0 reads it |
| A[5:0] | input | A[5:2] selects the row, A[1:0] the word within the row |
| D[3:0] | input | Write data |
| MODE | input | 0 for the fast range, 1 for the low-voltage range, sampled at every access |
| RST_N | input | Asynchronous reset of the sequencer, active low |
| Q[3:0] | output | Read data, held until the next read completes |
| VDD | supply | Decoder, write driver, sense, output and sequencer |
| VDDA | supply | Bit cells, replica cells, RBL precharge and VVSS drivers. Tie it to VDD in use |
| VSS | ground | |

Hold RST_N low for at least two rising CLK edges. The first access is accepted at the third rising CLK edge after RST_N rises. A reset during an access drops GO at once, and the address and data are held until the second CLK edge of the reset, so an unaddressed word is never written.

## Files

| Folder | Contents |
|---|---|
| netlist/ | One hand-written SPICE subcircuit a block (bitcell, go_delay, read_column, replica_timer, row_decoder, write_driver), sram_core.sp that wires them, and sram_array.sp, typed out by scripts/gen_array.py |
| rtl/ | sram_sequencer.sv |
| model/ | The timed model of the macro around the sequencer, and its stage table |
| flow/ | The sequencer's ORFS configuration and constraints, flow/run.sh (the sequencer_flow bench, `make flow`) and flow/timing.tcl, which times the routed netlist in OpenSTA |
| bench/ | ngspice benches, the d_cosim wrapper of the sequencer (bench/cosim), the whole-macro tops with their port buffers (sram64x4_tb.inc, with a skewed variant for the skew bench) and the Icarus benches of the model (bench/model) |
| scripts/ | Generators of the array and of the whole-macro benches, and the launch-delay measurement |
| signoff/ | The configuration, the copy of the locked limits and the pending list |
| tests/ | Unit tests of the measurement scripts and generators, and the planted faults |
| doc/ | The design review and one note for each design failure |
