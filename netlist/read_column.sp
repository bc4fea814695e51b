* Read column: precharge, sense, 4:1 mux, output latch

* One RBL: precharge on VDDA and skewed sense inverter
.subckt rbl_sense RBL PRE_N SO VDDA VDD VSS
* restores a fully discharged 10 fF RBL in about 0.2 ns at ss 0.85 V
XPPRE RBL PRE_N VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
* trip point near 0.6 VDD, so SO rises after a small RBL swing
XPS SO RBL VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XNS SO RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends rbl_sense

* One output bit: NAND-NAND mux of four sense outputs, latch, Q driver
.subckt read_bit SO0 SO1 SO2 SO3 COL0 COL1 COL2 COL3 SAE Q VDD VSS

* select terms
XPA0 SA0 SO0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPB0 SA0 COL0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNA0 SA0 SO0 NA0 VSS sg13_lv_nmos w=0.30u l=0.13u
XNB0 NA0 COL0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA1 SA1 SO1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPB1 SA1 COL1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNA1 SA1 SO1 NA1 VSS sg13_lv_nmos w=0.30u l=0.13u
XNB1 NA1 COL1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA2 SA2 SO2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPB2 SA2 COL2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNA2 SA2 SO2 NA2 VSS sg13_lv_nmos w=0.30u l=0.13u
XNB2 NA2 COL2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA3 SA3 SO3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPB3 SA3 COL3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNA3 SA3 SO3 NA3 VSS sg13_lv_nmos w=0.30u l=0.13u
XNB3 NA3 COL3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* four-input NAND: M is the selected sense output
XPM0 M SA0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPM1 M SA1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPM2 M SA2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPM3 M SA3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* stack of four: twice the width keeps the fall near an inverter's
XNM0 M  SA0 NM1 VSS sg13_lv_nmos w=0.60u l=0.13u
XNM1 NM1 SA1 NM2 VSS sg13_lv_nmos w=0.60u l=0.13u
XNM2 NM2 SA2 NM3 VSS sg13_lv_nmos w=0.60u l=0.13u
XNM3 NM3 SA3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* set and reset, open while SAE is high; SAE is next to the output because it
* arrives last. MB is ready before SAE, since M settles two stages after SO.
* The SAE devices are small: SAE reaches eight of these gates and 56 um of wire.
XPMB MB M VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XNMB MB M VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPS1 SN M   VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XPS2 SN SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNS1 SN SAE NS  VSS sg13_lv_nmos w=0.50u l=0.13u
XNS2 NS M   VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPR1 RN MB  VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XPR2 RN SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNR1 RN SAE NR  VSS sg13_lv_nmos w=0.80u l=0.13u
XNR2 NR MB  VSS VSS sg13_lv_nmos w=0.80u l=0.13u

* NAND latch: SN low sets Y (Q = 0), RN low sets YB (Q = 1); it holds while
* SAE is low, through the precharge. The set inputs drive wide pull-ups.
XPY1 Y  SN VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XPY2 Y  YB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNY1 Y  YB NY  VSS sg13_lv_nmos w=0.60u l=0.13u
XNY2 NY SN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPZ1 YB RN VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XPZ2 YB Y  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNZ1 YB Y  NZ  VSS sg13_lv_nmos w=0.60u l=0.13u
XNZ2 NZ RN VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* Q driver, Q = not (Y and RN): a stored 0 discharges RBL and sets M, so Y
* rises and Q falls three stages after SAE; a stored 1 pulls Q up straight
* from RN, two stages after SAE, before the latch has turned over.
* 10 fF plus a buffer input in about 70 ps at 1.08 V
XPQ1 Q Y  VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPQ2 Q RN VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XNQ1 Q Y  NQ  VSS sg13_lv_nmos w=1.50u l=0.13u
XNQ2 NQ RN VSS VSS sg13_lv_nmos w=1.50u l=0.13u

.ends read_bit


.subckt read_column RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ PRE_N COL0 COL1 COL2 COL3 SAE Q0 Q1 Q2 Q3 VDDA VDD VSS

* sense, one per physical column
Xs0  RBL0  PRE_N SO0  VDDA VDD VSS rbl_sense
Xs1  RBL1  PRE_N SO1  VDDA VDD VSS rbl_sense
Xs2  RBL2  PRE_N SO2  VDDA VDD VSS rbl_sense
Xs3  RBL3  PRE_N SO3  VDDA VDD VSS rbl_sense
Xs4  RBL4  PRE_N SO4  VDDA VDD VSS rbl_sense
Xs5  RBL5  PRE_N SO5  VDDA VDD VSS rbl_sense
Xs6  RBL6  PRE_N SO6  VDDA VDD VSS rbl_sense
Xs7  RBL7  PRE_N SO7  VDDA VDD VSS rbl_sense
Xs8  RBL8  PRE_N SO8  VDDA VDD VSS rbl_sense
Xs9  RBL9  PRE_N SO9  VDDA VDD VSS rbl_sense
Xs10 RBL10 PRE_N SO10 VDDA VDD VSS rbl_sense
Xs11 RBL11 PRE_N SO11 VDDA VDD VSS rbl_sense
Xs12 RBL12 PRE_N SO12 VDDA VDD VSS rbl_sense
Xs13 RBL13 PRE_N SO13 VDDA VDD VSS rbl_sense
Xs14 RBL14 PRE_N SO14 VDDA VDD VSS rbl_sense
Xs15 RBL15 PRE_N SO15 VDDA VDD VSS rbl_sense

* bit b takes physical columns 4b to 4b+3
Xb0 SO0  SO1  SO2  SO3  COL0 COL1 COL2 COL3 SAE Q0 VDD VSS read_bit
Xb1 SO4  SO5  SO6  SO7  COL0 COL1 COL2 COL3 SAE Q1 VDD VSS read_bit
Xb2 SO8  SO9  SO10 SO11 COL0 COL1 COL2 COL3 SAE Q2 VDD VSS read_bit
Xb3 SO12 SO13 SO14 SO15 COL0 COL1 COL2 COL3 SAE Q3 VDD VSS read_bit

.ends read_column
