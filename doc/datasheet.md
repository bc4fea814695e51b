# sram64x4 datasheet

sram64x4 is a 256-bit synchronous SRAM hard macro for the IHP SG13G2 process, built from sg13_lv devices. It stores 64 words of 4 bits in 16 rows of 16 half-select-free 11T cells. The four bits of a word sit in four different column groups (bit b of the word at column select c is in physical column 4b + c), so an upset of up to four adjacent cells corrupts at most one bit of any word. One rising CLK edge starts each access, and a replica bitline times the access inside the macro. MODE selects the fast range (1.08 to 1.32 V) or the low-voltage range (0.85 to 0.95 V). Both ranges cover 0 to 85 C. Nothing is trimmed.

## Where the figures come from

Every figure below names its source:

| Source | What it is |
|---|---|
| CI 2c3cd16 | `.ci/run` on a clean clone of commit 2c3cd16: `signoff run` of signoff/sram64x4.toml and signoff/sram_array.toml, whole, with an empty HOME. Both ended SIGNOFF PASS, with the redrawn bit cell, the write ended by logic and the timer that resets on GO. The commits after 2c3cd16 change documents and the project's own rows of signoff/pending, except 19493be, which has the bench generator take the window table's path and corner list from scripts/launch; the decks it writes are unchanged, and the unit tests passed on it, but CI was not run again |
| extracted | the bit-cell array as Magic extracts it from layout/sram_array.tcl (capacitance only), with the schematic periphery and its estimated wires, and the sequencer in d_cosim with the routed launch |
| schematic | the hand-written netlists of netlist/ |
| routed | the sequencer after the kit's stock OpenROAD flow, timed in OpenSTA with the kit's Liberty (sequencer_flow bench, `make launch`) |
| model | the timed SystemVerilog model, model/sram64x4.sv |
| sim | a `signoff sim` run outside CI, on the commit named |

The corners are tt (1.2 V, 0.9 V in the low range, 27 C), ss_cold (1.08 V, 0.85 V, 0 C), ff_hot (1.32 V, 0.95 V, 85 C), sf_cold (1.08 V, 0.85 V, 0 C) and fs_hot (1.08 V, 0.85 V, 85 C). The access rows run every corner at 0 and 85 C as well.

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

The sequencer registers the inputs and raises GO. A read turns the precharge off and raises the addressed word line; each RBL whose cell stores 0 discharges, and so does the replica bitline. The replica timer then raises STOP, which ends the word line and fires the sense-enable pulse SAE, and the output latches take the data. The precharge returns after SAE, and DONE tells the sequencer to drop GO. A write drives the RBLs of the four selected columns to D, then raises WLA or WLB, then the word line. STOP ends the word line first and then WLA and WLB, and the precharge returns only once the write driver's dummy WLA line, drawn and loaded like a column line, has fallen at the far row (WRITE_END), so no RBL is pulled up into a cell whose WLA or WLB is still open. GO's fall resets the timer at once, and DONE falls two gates after it.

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
| Q[3:0] | output | Read data, held until the next read completes. Characterised into 10 fF and one sg13g2_buf_1 input |
| VDD | supply | Decoder, write driver, sense, output and sequencer |
| VDDA | supply | Bit cells, replica cells, RBL precharge and VVSS drivers. Tie it to VDD in use |
| VSS | ground | |

## Operating conditions

| Range | MODE | VDD = VDDA | Temperature | Minimum clock period | Minimum CLK low time |
|---|---|---|---|---|---|
| Fast | 0 | 1.08 to 1.32 V | 0 to 85 C | 10 ns | 5 ns |
| Low-voltage | 1 | 0.85 to 0.95 V | 0 to 85 C | 23 ns | 11.5 ns |

Below 0.85 V the published period does not hold. The 0.80 V pattern passes with a 30 ns clock and fails at 23 ns.

Change the supply between the ranges only with EN low, and set MODE for the new range at the first access after the change. The clock was characterised at a 50 % duty cycle only.

## Timing

### Read access

Read access is timed from CLK at the macro pin crossing half the supply to the last Q bit crossing half the supply. The benches write row 15, read row 0 right after the write, and read the written word back (the farthest row and column select), at the published minimum period. The table gives the slower read at each corner and temperature (CI 2c3cd16, extracted).

| Corner | Temperature | Fast range (MODE 0) | Low-voltage range (MODE 1) |
|---|---|---|---|
| tt | 0 C | 2.280 ns | 5.805 ns |
| tt | 85 C | 2.440 ns | 5.873 ns |
| ss_cold | 0 C | 3.534 ns | 9.384 ns |
| ss_cold | 85 C | 3.686 ns | 9.044 ns |
| ff_hot | 0 C | 1.698 ns | 3.949 ns |
| ff_hot | 85 C | 1.856 ns | 4.175 ns |
| sf_cold | 0 C | 2.975 ns | 7.127 ns |
| sf_cold | 85 C | 3.094 ns | 7.050 ns |
| fs_hot | 0 C | 2.968 ns | 7.110 ns |
| fs_hot | 85 C | 3.117 ns | 7.093 ns |

The read access limit is 4 ns in the fast range and 20 ns in the low-voltage range. The slowest fast-range read leaves 0.314 ns (ss_cold, 85 C, 3.686 ns) under 4 ns. The 2.5 ns stretch goal of the fast range is met at tt and ff_hot only.

![Read access against supply](access_supply.png)

The plot above is from `make plots` (sim, commit b992024, extracted, tt, each range over its supply range at 0 and 85 C). The two waveforms below are the read of the written word at tt, 85 C, 1.08 V (fast range) and tt, 0 C, 0.85 V (low range), from the same runs.

![Read access waveform, fast range](access_fast_wave.png)

![Read access waveform, low-voltage range](access_low_wave.png)

### Clock

An access runs from one rising CLK edge until DONE falls again. The replica timer raises DONE once the bitlines are restored, the sequencer then drops GO, and GO's fall resets every chain of the timer at once, so DONE falls two gates later. The macro is ready for the next access when the sequencer's GO and the timer's DONE are both low. A rising CLK edge that comes while the macro is busy is ignored whole: no input is sampled and no register changes. A clock faster than the minimum period therefore loses accesses.

| Range | Measured minimum period at ss_cold | Published minimum period | Published minimum CLK low time |
|---|---|---|---|
| Fast | 9.00 ns | 10 ns | 5 ns |
| Low-voltage | 20.5 ns | 23 ns | 11.5 ns |

A period passes when both reads after the write return their data and the next CLK edge clears the window after the write's DONE fall (below). The minimum was bisected with `make cycle` at ss_cold, 0 and 85 C (sim, commit d7ee69b, extracted, with the first redrawn array) and confirmed at ff_hot, and the published period adds at least 10 %, rounded up to a whole nanosecond. doc/timing.rst lists every step. The ready_margin rows check the published period at every corner and temperature: the period, less the write's DONE fall after its CLK edge, less the window, must be at least a tenth of the period. At ss_cold they give 1.253 ns (fast range, 85 C) and 2.931 ns (low range, 0 C) (CI 2c3cd16, extracted). The low range was published at 22 ns before the write was ended by logic (doc/notes/low_range_period.rst).

An edge that comes close to DONE's fall can be taken by some of the sequencer's registers and not by others, and can then write a word that is neither old nor new. Keep every rising edge outside the window after DONE's fall below. The window comes from the routed sequencer's DONE paths (routed, slow, typical and fast Liberty, 5 % derate) in the fast range, and from the same paths scaled by the kit cells' measured slow-down at the low supply, with 25 % margin, in the low-voltage range (`make launch`, bench/cosim/launch_table.svh). At the published minimum period an edge never falls in it. The model flags such an edge (see Views).

| Corner | Fast range | Low-voltage range |
|---|---|---|
| tt | 0 to 0.642 ns after DONE falls | 0 to 1.744 ns |
| ss_cold, sf_cold, fs_hot | 0 to 1.017 ns | 0 to 2.969 ns (ss), 2.577 ns (sf), 2.681 ns (fs) |
| ff_hot | 0 to 0.413 ns | 0 to 1.062 ns |

### Inputs

Setup and hold are taken at the macro pins against CLK at its pin, with the routed sequencer (routed, 5 % derate, worst bit of each pin). Every hold time is negative, so the inputs may change at the CLK edge.

| Pin | Setup, slow (1.08 V, 125 C) | Hold, slow | Setup, typical (1.2 V, 25 C) | Hold, typical | Setup, fast (1.32 V, -40 C) | Hold, fast |
|---|---|---|---|---|---|---|
| A | 1.630 ns | -0.512 ns | 1.024 ns | -0.314 ns | 0.686 ns | -0.219 ns |
| D | 0.832 ns | -0.513 ns | 0.528 ns | -0.314 ns | 0.351 ns | -0.219 ns |
| WE | 0.832 ns | -0.543 ns | 0.528 ns | -0.330 ns | 0.351 ns | -0.231 ns |
| EN | 1.423 ns | -0.499 ns | 0.900 ns | -0.316 ns | 0.599 ns | -0.217 ns |
| MODE | 0.833 ns | -0.545 ns | 0.529 ns | -0.331 ns | 0.352 ns | -0.231 ns |
| RST_N (recovery, removal) | 1.695 ns | -0.379 ns | 1.074 ns | -0.241 ns | 0.713 ns | -0.166 ns |

The kit's Liberty covers 1.08 and 1.32 V only. In the low-voltage range the sequencer's cells are slower by the measured ratio of the launch table (2.03 to 2.34 at 0.85 V, 2.06 to 2.17 at 0.9 and 0.95 V), so budget the setup times above times 2.4 there. The benches change every input half a period before the edge.

### Reset

Hold RST_N low for at least two rising CLK edges. The first access is accepted at the third rising CLK edge after RST_N rises. A reset during an access drops GO at once and holds the address and data until the second CLK edge of the reset, so a word being written ends old or new whole and no other word changes (reset_write row, CI 2c3cd16, extracted, tt). Q keeps no defined value through a reset until the first read after it completes. The Icarus reset test starts every register unknown and counts 0 unknown outputs after a two-edge reset (CI 2c3cd16, model); with one edge, RA, COL, DIN, WRITE and MODE_LOW stay unknown.

## Power

### Standby

EN low, CLK running, RBLs precharged, checkerboard data, low-voltage range at 0.95 V (standby bench, extracted). The array current flows into VDDA; the macro's current is VDD and VDDA together, without the sequencer.

| Corner | Temperature | Array (VDDA) | Macro (VDD and VDDA) | Source |
|---|---|---|---|---|
| ff_hot | 85 C | 300.0 nA | 1,332 nA | CI 2c3cd16 |
| fs_hot | 85 C | 94.7 nA | 249 nA | sim, commit edeed7d |
| tt | 27 C | 3.7 nA | 18.5 nA | sim, commit edeed7d |
| sf_cold | 0 C | 1.7 nA | 13.4 nA | sim, commit edeed7d |
| ss_cold | 0 C | 0.28 nA | 1.2 nA | sim, commit edeed7d |

The array standby limit is 500 nA at ff, 85 C, 0.95 V.

### Energy

Energy per access at tt, 1.2 V, 27 C, from VDD and VDDA over one clock period, without the sequencer (energy bench, CI 2c3cd16, extracted). The read discharges all 16 RBLs of its row (worst data). The write flips all four bits of its word and drives their four RBLs low.

| Access | Energy |
|---|---|
| Read | 2.343 pJ (limit 2.5 pJ) |
| Write | 2.768 pJ |

## Margins

| Figure | Condition | Result | Limit | Source |
|---|---|---|---|---|
| Hold SNM (equals read SNM), mean minus 3 sigma of 40 samples | 0.85 V, every corner, 0 and 85 C | 296 mV (ff_hot, 85 C) | at least 50 mV | CI 2c3cd16, schematic |
| Write margin by WLA ramp, mean minus 3 sigma of 40 samples | the same | 338 mV (sf_cold, 0 C) | at least 100 mV | CI 2c3cd16, schematic |
| Half-select flips on the written column, 40 samples | 0.85 V, every corner | 0 in 200 runs | 0 | CI 2c3cd16, schematic, STOP and PRE_N from the replica timer |
| Replica ratio (word line to STOP over word line to the slowest sense), mean minus 3 sigma of 40 samples | every corner | 1.250 fast, 1.350 low (both ss_cold) | at least 1.2 | CI 2c3cd16, schematic column with the drawn array's line loads |
| Write ratio (word-line pulse over the slowest flip), mean minus 3 sigma of 40 samples | every corner | 5.35 fast, 4.57 low (both ss_cold) | at least 1.2 | the same |
| Replica ratio, nominal devices | every corner, 0 and 85 C | 1.74 fast (ss_cold, 0 C), 2.14 low (ss_cold, 0 C) | at least 1.2 | CI 2c3cd16, extracted |
| Write ratio, nominal devices | every corner, 0 and 85 C | 4.81 fast (sf_cold, 0 C), 4.58 low (sf_cold, 85 C) | at least 1.2 | CI 2c3cd16, extracted |
| Write-end margin (the last written column line below a tenth of the supply at the far row, to the precharge turning on), nominal devices | every corner, 0 and 85 C | 0.183 ns fast (ff_hot, 0 C), 0.362 ns low (ff_hot, 85 C) | at least 0 | CI 2c3cd16, extracted |
| Ready margin (the published period less the write's DONE fall after CLK and the window after it), nominal devices | every corner, 0 and 85 C | 1.253 ns of 10 ns fast (ss_cold, 85 C), 2.931 ns of 23 ns low (ss_cold, 0 C) | a tenth of the period | CI 2c3cd16, extracted |
| Skew of RA, COL, DIN and WRITE behind GO that the core holds | ss_cold, fast range | 0 failures at 0.496 ns applied | the routed skew, 0.284 ns (slow Liberty) | CI 2c3cd16, extracted |
| The same, low-voltage range | ss_cold, 0.85 V | 0 failures at 0.934 ns applied | 0.8 ns, the routed skew scaled to 0.85 V with 20 % margin | CI 2c3cd16, extracted |

![Hold butterfly](hold_butterfly.png)

![Write-margin ramp](write_ramp.png)

The butterfly and the ramp are the nominal cell at tt, 0.85 V, 27 C (`make plots`, sim, commit b992024, schematic). The write margin is VDD minus the WLA level at which the cell flips.

## Area

| Item | Size | Source |
|---|---|---|
| Bit cell | 3.305 x 3.39 um (11.20 um2) | layout/sram_array.tcl |
| Drawn array with its replica column | 56.2 x 54.2 um, 3,047 um2, 11.9 um2 a bit | layout/sram_array.tcl; signoff measures 3,111 um2 with the N-well overhang |
| Routed sequencer | 99 cells, 1,754.5 um2 of cells (65 um core in a 100 um test die) | routed, sequencer_flow bench |
| Planned macro outline | about 83 x 125 um (10,400 um2, 41 um2 a bit) | estimate, not drawn |

The periphery is not drawn. The planned outline puts the row decoder, go_delay and the replica timer (about 390 devices) in a 27 um strip left of the array, the write driver and read column (about 810 devices) in a 38 um strip below the array and that strip, and the sequencer's cells at 65 % utilisation in a further 33 um strip along the bottom. Each strip takes 4 um2 a device, which is the kit's inverter and NAND2 (1.8 to 2.7 um2 a device) at about 60 % utilisation. The periphery's wire estimates in netlist/sram_core.sp follow the same floorplan.

![Drawn array, bottom left corner with the replica column](layout_array_corner.png)

## Views

| View | File | Notes |
|---|---|---|
| Transistor netlists | netlist/*.sp | One hand-written subcircuit a block; sram_core.sp wires them; sram_array.sp is typed out by scripts/gen_array.py |
| Layout of the array | layout/sram_array.tcl | Magic script; `make layout` writes build/layout/sram_array.gds |
| Sequencer RTL | rtl/sram_sequencer.sv | Synthesisable SystemVerilog |
| Routed sequencer | flow/ | `make flow` runs the kit's stock ORFS flow into build/flow |
| Timed model | model/sram64x4.sv, model/sram_core_model.sv, model/sram_timing_table.svh | Icarus Verilog; see below |
| Sign-off | signoff/sram64x4.toml, signoff/sram_array.toml | `signoff run` of each |

The model has the macro's pins, with VDD and VDDA as real-valued ports, and the parameters CORNER (tt, ss_cold, ff_hot, sf_cold, fs_hot) and TEMP in C. It contains rtl/sram_sequencer.sv unchanged around a timed model of the core, and answers each access after the stage delays of its corner, range and temperature. Q goes unknown, with the reason printed, when the supply lies outside the range that MODE selects, when VDDA differs from VDD, or when a CLK edge falls inside DONE's window; in the last case every word that the edge can have corrupted goes unknown too. Compile it with:

```
iverilog -g2012 -I bench/cosim -I model rtl/sram_sequencer.sv model/sram_core_model.sv model/sram64x4.sv YOUR_BENCH.sv
```

The model's read access against the extracted macro at tt, 27 C (model bench, CI 2c3cd16):

| Range | Model | Extracted macro | Difference | Limit |
|---|---|---|---|---|
| Fast | 2.3270 ns | 2.3323 ns | 0.226 % | 15 % |
| Low-voltage | 5.8060 ns | 5.8345 ns | 0.488 % | 15 % |

## Known limits

- The drawn array's lines carry more wire than the redrawn cell aimed at: 20.75 fF on WL0 against 12 fF and 11.34 fF on RBL0 against 8 fF (design review R21, listed in signoff/pending). The fast range's read access at ss_cold, 85 C, is 3.686 ns (CI 2c3cd16, extracted) against the 3.6 ns that the redrawn array was budgeted at, and 4 ns remains the limit.
- The periphery is not drawn, so the outline, its wires and its DRC and LVS are estimates or not done (Area, Verification status).
- The low-voltage range has no Liberty: its setup and hold times and its DONE window are the fast range's scaled by measured cell ratios (Timing).

## Verification status

| Check | Status | Source |
|---|---|---|
| DRC of the drawn array, the kit's KLayout deck | clean on the bit cell, the replica cell and the array (antenna rules not run) | CI 2c3cd16, signoff/sram_array.toml |
| LVS of the bit cell, the replica cell and the array | match on all three | the same |
| Functional pattern, both ranges, every corner, and at 0.80 V at ss_cold with a 30 ns clock (at 23 ns the 0.80 V pattern fails) | 0 failures in all 11 runs | CI 2c3cd16, extracted |
| Sequencer bench on the model | 3,864 accesses, 0 failures | CI 2c3cd16, model |
| The model's access harness at every entry of its timing table, at the published periods | 22 entries, 0 flags, 0 read errors | CI 2c3cd16, model |
| Routed sequencer | slack 0.167 ns (slow) and 0.124 ns (fast), 0 route violations | CI 2c3cd16, routed |
| Planted faults | all four caught: MAL and MAR gates swapped in the bit cell (write_margin, -169 mV), the sequencer's write data inverted (sequencer_bench, 1,810 failures), the replica timer's delay setting inverted (`make check-model` printed "over the 2 % allowed"), and a missing contact in the drawn bit cell (LVS of the bit cell) | CI 2c3cd16 |

The periphery is not drawn, so it has no DRC or LVS. Its wires are estimated at 0.2 fF/um along the planned outline.
