# sram64x4

sram64x4 is a 256-bit synchronous SRAM hard macro for the IHP SG13G2 process, built from sg13_lv transistors. It stores 64 words of 4 bits in 16 rows of 16 half-select-free 11T cells. The four bits of a word sit in four different column groups (bit b of the word at column select c is in physical column 4b + c), so an upset of up to four adjacent cells corrupts at most one bit of any word. One rising CLK edge starts each access. MODE selects the fast range (1.08 to 1.32 V, read access at most 4 ns) or the low-voltage range (0.85 to 0.95 V), and both ranges cover 0 to 85 C.

Reads go through a decoupled two-transistor buffer onto a single-ended read bitline (RBL). A replica bitline times every access, so the word line, the sense-enable pulse and the precharge are ordered inside the macro and not by the clock.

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
 | WL, VVSS,   |   | then WLA/WLB     |         | STOP, SAE, PRE_N, |   |
 | RWL drivers |   +--+--------+------+         | DONE              |   |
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

RESULTS_TABLE

## Sequencer launch delay

The sequencer runs in Icarus through ngspice's d_cosim in the whole-macro benches, so its launch (CLK to GO and the other controls) is the one delay of an access that is not simulated as transistors. The wrapper in bench/cosim adds it to every output change, and `make launch` measures it again.

| Range | Launch | Path and source |
|---|---|---|
| Fast | 491 ps | sg13g2_dfrbp_1 CLK to Q plus one sg13g2_buf_1, rising output, from the kit's Liberty sg13g2_stdcell_slow_1p08V_125C (100 ps CLK slew, 7.1 fF on each output) |
| Low | 1083 ps | The same path simulated in ngspice from the kit's cell netlists at ss, 0.85 V and 0 C (the worse of 0 and 85 C), rising output |

A kit buffer sits on each d_cosim port, so the inputs load the pins and the controls reach the blocks with real edges. The buffers run from their own supply in the benches, and their current is not counted in the read energy.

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

## Getting started

You need the machine's EDA tools (ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`) and the sign-off command `signoff`, which is part of this machine and not of this repository.

```
make          # builds the netlists and the sequencer, runs the typical functional pattern
make test     # unit tests and the whole sign-off, as CI runs them
```

`make sim BENCH=access_fast CORNER=ss_cold` runs one bench at one corner while you work. `make benches` retypes the whole-macro benches after a change to scripts/gen_benches.py.

`signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which CI prints.

## Files

| Folder | Contents |
|---|---|
| netlist/ | One hand-written SPICE subcircuit a block (bitcell, read_column, replica_timer, row_decoder, write_driver), sram_core.sp that wires them, and sram_array.sp, typed out by scripts/gen_array.py |
| rtl/ | sram_sequencer.sv |
| bench/ | ngspice benches, the d_cosim wrapper of the sequencer (bench/cosim) and the whole-macro top with its port buffers (sram64x4_tb.inc) |
| scripts/ | Generators of the array and of the whole-macro benches, and the launch-delay measurement |
| signoff/ | The configuration, the copy of the locked limits and the pending list |
| tests/ | Unit tests of the measurement scripts and generators, and the planted faults |
| doc/ | The design review and one note for each design failure |
