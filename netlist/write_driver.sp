* Column write drivers

* Data true and complement for one bit
* DINT drives 12 column gates, DINB four word-line gates and DINT
.subckt wd_data DIN DINB DINT VDD VSS
XPB DINB DIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNB DINB DIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPT DINT DINB VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNT DINT DINB VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends wd_data

* Drive enable and the later word-line arm for one column select
* DRVN drives four pull-down gates and DRV four pull-up gates. The ARMN and ARM
* pair holds WLA and WLB back until RBL has settled, about 100 ps at ff 1.32 V.
* ARM drives eight word-line gates.
.subckt wd_select GOD WRITE COL DRVN DRV ARM VDD VSS
XPA DRVN GOD VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPB DRVN WRITE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPC DRVN COL VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNA DRVN GOD S1 VSS sg13_lv_nmos w=3u l=0.13u
XNB S1 WRITE S2 VSS sg13_lv_nmos w=3u l=0.13u
XNC S2 COL VSS VSS sg13_lv_nmos w=3u l=0.13u
XPD DRV DRVN VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XND DRV DRVN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPAN ARMN DRV VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNAN ARMN DRV VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPA2 ARM ARMN VDD VDD sg13_lv_pmos w=3u l=0.13u
XNA2 ARM ARMN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends wd_select

* One column: RBL drive, WLA and WLB
.subckt wd_column DRVN DRV ARM OK DINT DINB WLA WLB RBL VDD VSS

* RBL drive gates
* NOR2 and NAND2 so that only the selected column drives, and only to its data
XPPDA PD DRVN PDS VDD sg13_lv_pmos w=2u l=0.13u
XPPDB PDS DINT VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPDA PD DRVN VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPDB PD DINT VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPUA PUN DRV VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPUB PUN DINT VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPUA PUN DRV PUS VSS sg13_lv_nmos w=1.5u l=0.13u
XNPUB PUS DINT VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* RBL pull-up and pull-down
* Stack two devices on one gate, both off in standby, to hold the leakage into a
* precharged RBL to 0.8 nA at ff 85 C 0.95 V. They settle 10 fF in under 100 ps
* at ss 1.08 V.
XPBA RBL PUN PB VDD sg13_lv_pmos w=3u l=0.13u
XPBB PB PUN VDD VDD sg13_lv_pmos w=3u l=0.13u
XNBA RBL PD NB VSS sg13_lv_nmos w=2u l=0.13u
XNBB NB PD VSS VSS sg13_lv_nmos w=2u l=0.13u

* WLA and WLB gates and drivers
* each line carries 16 cells and 6 fF of wire
XPAA WLAN ARM VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPAB WLAN OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPAC WLAN DINB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNAA WLAN ARM AS VSS sg13_lv_nmos w=1.0u l=0.13u
XNAB AS OK AT VSS sg13_lv_nmos w=1.0u l=0.13u
XNAC AT DINB VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPA WLA WLAN VDD VDD sg13_lv_pmos w=2u l=0.13u
XNA WLA WLAN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPBA2 WLBN ARM VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPBB2 WLBN OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPBC2 WLBN DINT VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNBA2 WLBN ARM BS VSS sg13_lv_nmos w=1.0u l=0.13u
XNBB2 BS OK BT VSS sg13_lv_nmos w=1.0u l=0.13u
XNBC2 BT DINT VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPB WLB WLBN VDD VDD sg13_lv_pmos w=2u l=0.13u
XNB WLB WLBN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends wd_column

* Dummy WLA line that reports the end of a write
* The gate and driver are a column's WLA gate with ARM and DINB held high, so the
* line rises and falls with OK, which is the first input to fall at the end of a
* write or on a reset. The line carries the gates of 16 cells (MAL and MP1) and the
* wire of a real WLA or WLB line, and its sense sits at the far row.
.subckt wd_dummy OK DWLA WRITE_END VDD VSS
XPAA DWLAN VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPAB DWLAN OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPAC DWLAN VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNAA DWLAN VDD AS VSS sg13_lv_nmos w=1.0u l=0.13u
XNAB AS OK AT VSS sg13_lv_nmos w=1.0u l=0.13u
XNAC AT VDD VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPA DWLA DWLAN VDD VDD sg13_lv_pmos w=2u l=0.13u
XNA DWLA DWLAN VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* gates of the 16 cells on the line
XLN VSS DWLA VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
XLP VDD DWLA VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=16

* far-row sense, skewed so that it trips only once the line is near VSS
* The pull-down is seven times the pull-up, which puts the trip point near a
* quarter of VDD. WRITE_END drives the timer's precharge gate and 60 um of wire.
XPS DWLA_N DWLA VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNS DWLA_N DWLA VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPS2 ENDB DWLA_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNS2 ENDB DWLA_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPS3 WRITE_END ENDB VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XNS3 WRITE_END ENDB VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends wd_dummy

* GO gating, word-line gate and drive release, shared by the 16 columns
.subckt write_control GO WRITE RWL OK GOD VDD VSS

* GO, inverted and delayed
* GON drives the drive gate, the delay pair only clears the latch
XPGON GON GO VDD VDD sg13_lv_pmos w=2u l=0.13u
XNGON GON GO VSS VSS sg13_lv_nmos w=1u l=0.13u
XPGD1 GD1 GON VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNGD1 GD1 GON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPGD2 GOND GD1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNGD2 GOND GD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* word-line gate, ends at once on GO low or at the end of the word line
* OK drives 32 column gates. A weaker driver let the drive release overtake
* the fall of WLA and WLB. WRITE keeps OK low in a read, which saves its
* 32 gates about 0.1 pJ; it has settled before GO, so it adds no delay.
XPOKA OKN GO VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPOKB OKN ENDN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPOKC OKN WRITE VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNOKA OKN GO OKS VSS sg13_lv_nmos w=2.0u l=0.13u
XNOKB OKS ENDN OKT VSS sg13_lv_nmos w=2.0u l=0.13u
XNOKC OKT WRITE VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPOK OK OKN VDD VDD sg13_lv_pmos w=6u l=0.13u
XNOK OK OKN VSS VSS sg13_lv_nmos w=3u l=0.13u

* drive gate
* GOD rises two stages after GO, so WRITE, COL and DIN have settled before any
* drive turns on. It falls two stages late on GO low, after WLA and WLB, and at
* once on ENDD. Sized to drive four NAND3 gates.
XPGDA GOD GON GDP VDD sg13_lv_pmos w=5u l=0.13u
XPGDB GOD GOND GDP VDD sg13_lv_pmos w=5u l=0.13u
XPGDC GDP ENDD VDD VDD sg13_lv_pmos w=5u l=0.13u
XNGDA GOD GON GDN VSS sg13_lv_nmos w=2u l=0.13u
XNGDB GDN GOND VSS VSS sg13_lv_nmos w=2u l=0.13u
XNGDC GOD ENDD VSS VSS sg13_lv_nmos w=1u l=0.13u

* latch RWL high, cleared once GO has been low for two stages
* minimum sizes, off the critical path
XPSETA SEEN SEENN SETS VDD sg13_lv_pmos w=0.8u l=0.13u
XPSETB SETS GOND VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNSETA SEEN SEENN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNSETB SEEN GOND VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPCLRA SEENN SEEN CLRS VDD sg13_lv_pmos w=0.8u l=0.13u
XPCLRB CLRS RWL VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNCLRA SEENN SEEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNCLRB SEENN RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* end of the word line, RWL seen high and now low
XPRWLN RWLN RWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRWLN RWLN RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPENDA ENDN RWLN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPENDB ENDN SEEN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNENDA ENDN RWLN ENDS VSS sg13_lv_nmos w=0.8u l=0.13u
XNENDB ENDS SEEN VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* delay the drive release past the fall of WLA and WLB
* five minimum inverters, about 90 ps at ff 1.32 V
XPED1 ED1 ENDN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNED1 ED1 ENDN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPED2 ED2 ED1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNED2 ED2 ED1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPED3 ED3 ED2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNED3 ED3 ED2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPED4 ED4 ED3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNED4 ED4 ED3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPED5 ENDD ED4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNED5 ENDD ED4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends write_control


.subckt write_driver COL0 COL1 COL2 COL3 DIN0 DIN1 DIN2 DIN3 WRITE GO RWL DWLA WRITE_END
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS

* GO gating, word-line gate and drive release
Xcontrol GO WRITE RWL OK GOD VDD VSS write_control

* end of the write, from the dummy line
Xdummy OK DWLA WRITE_END VDD VSS wd_dummy

* column selects and data bits
XS0 GOD WRITE COL0 DRVN0 DRV0 ARM0 VDD VSS wd_select
XS1 GOD WRITE COL1 DRVN1 DRV1 ARM1 VDD VSS wd_select
XS2 GOD WRITE COL2 DRVN2 DRV2 ARM2 VDD VSS wd_select
XS3 GOD WRITE COL3 DRVN3 DRV3 ARM3 VDD VSS wd_select
XD0 DIN0 DINB0 DINT0 VDD VSS wd_data
XD1 DIN1 DINB1 DINT1 VDD VSS wd_data
XD2 DIN2 DINB2 DINT2 VDD VSS wd_data
XD3 DIN3 DINB3 DINT3 VDD VSS wd_data

* columns, bit b at column select s in column 4b + s
XC0 DRVN0 DRV0 ARM0 OK DINT0 DINB0 WLA0 WLB0 RBL0 VDD VSS wd_column
XC1 DRVN1 DRV1 ARM1 OK DINT0 DINB0 WLA1 WLB1 RBL1 VDD VSS wd_column
XC2 DRVN2 DRV2 ARM2 OK DINT0 DINB0 WLA2 WLB2 RBL2 VDD VSS wd_column
XC3 DRVN3 DRV3 ARM3 OK DINT0 DINB0 WLA3 WLB3 RBL3 VDD VSS wd_column
XC4 DRVN0 DRV0 ARM0 OK DINT1 DINB1 WLA4 WLB4 RBL4 VDD VSS wd_column
XC5 DRVN1 DRV1 ARM1 OK DINT1 DINB1 WLA5 WLB5 RBL5 VDD VSS wd_column
XC6 DRVN2 DRV2 ARM2 OK DINT1 DINB1 WLA6 WLB6 RBL6 VDD VSS wd_column
XC7 DRVN3 DRV3 ARM3 OK DINT1 DINB1 WLA7 WLB7 RBL7 VDD VSS wd_column
XC8 DRVN0 DRV0 ARM0 OK DINT2 DINB2 WLA8 WLB8 RBL8 VDD VSS wd_column
XC9 DRVN1 DRV1 ARM1 OK DINT2 DINB2 WLA9 WLB9 RBL9 VDD VSS wd_column
XC10 DRVN2 DRV2 ARM2 OK DINT2 DINB2 WLA10 WLB10 RBL10 VDD VSS wd_column
XC11 DRVN3 DRV3 ARM3 OK DINT2 DINB2 WLA11 WLB11 RBL11 VDD VSS wd_column
XC12 DRVN0 DRV0 ARM0 OK DINT3 DINB3 WLA12 WLB12 RBL12 VDD VSS wd_column
XC13 DRVN1 DRV1 ARM1 OK DINT3 DINB3 WLA13 WLB13 RBL13 VDD VSS wd_column
XC14 DRVN2 DRV2 ARM2 OK DINT3 DINB3 WLA14 WLB14 RBL14 VDD VSS wd_column
XC15 DRVN3 DRV3 ARM3 OK DINT3 DINB3 WLA15 WLB15 RBL15 VDD VSS wd_column

.ends write_driver
