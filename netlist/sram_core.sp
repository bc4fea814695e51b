* sram64x4 core: array and periphery
* Included by the benches; the leaf blocks come from their own files.

.subckt sram_core GO RA0 RA1 RA2 RA3 COL0 COL1 COL2 COL3 DIN0 DIN1 DIN2 DIN3 WRITE MODE_LOW DONE Q0 Q1 Q2 Q3 VDD VDDA VSS

* GO entry
Xgo GO GO_CORE VDD VSS go_delay

* row side
Xdecoder RA0 RA1 RA2 RA3 GO_CORE WRITE STOP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15 RWL VDDA VDD VSS row_decoder

* array and replica column
Xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15 WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15 WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RWL RBL_REP VDDA VSS sram_array

* column side
Xwrite COL0 COL1 COL2 COL3 DIN0 DIN1 DIN2 DIN3 WRITE GO_CORE RWL DWLA WRITE_END WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15 WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDD VSS write_driver
Xread RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 PRE_N COL0 COL1 COL2 COL3 SAE Q0 Q1 Q2 Q3 VDDA VDD VSS read_column

* timing
Xtimer RBL_REP RWL GO_CORE WRITE WRITE_END MODE_LOW STOP SAE PRE_N DONE VDDA VDD VSS replica_timer

* periphery wires, 0.2 fF/um, along the drawn array (56.185 x 54.24 um)
* The replica column and timer sit on the left, beside the decoder, so RWL
* and STOP are short; GO_CORE, PRE_N, SAE and COL cross the array's width.
* PRE_N, SAE and COL run along the column periphery, 56 um
Cpre PRE_N VSS 11.2f
Csae SAE VSS 11.2f
Ccol0 COL0 VSS 11.2f
Ccol1 COL1 VSS 11.2f
Ccol2 COL2 VSS 11.2f
Ccol3 COL3 VSS 11.2f
* GO_CORE reaches the decoder, the write drivers and the timer, 56 um
Cgo GO_CORE VSS 11.2f
* RWL runs from the decoder into the replica column, 10 um
Crwl RWL VSS 2f
* STOP runs from the timer to the decoder's enable, 20 um
Cstop STOP VSS 4f
* The write driver's dummy WLA line carries the wire of the heavier drawn
* column line (WLA0), and WRITE_END runs from its far-row sense to the timer
Cdwla DWLA VSS 18.7f
Cwrite_end WRITE_END VSS 12f

.ends sram_core
