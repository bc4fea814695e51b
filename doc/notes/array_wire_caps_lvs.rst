Wire capacitors in the array netlist
====================================

The first LVS run of the drawn array failed, although the layout and the array netlist had the same 2,992 devices and 84 ports. signoff's LVS refuses ideal elements, and netlist/sram_array.sp held the 82 capacitors that stood for the estimated wires of the schematic array.

Cause
-----

The array netlist served two purposes: the schematic to match the layout against, and the circuit that the whole-macro benches simulate, whose wires had to be estimated while no layout existed.

Fix
---

scripts/gen_array.py writes the cells alone to netlist/sram_array.sp and the estimated wires to netlist/sram_array_wires.sp, which sram_core places beside the array. The whole-macro schematic is unchanged. Once the extracted array runs in the whole macro, sram_core drops the estimated wires.
