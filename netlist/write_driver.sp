* Column write drivers

.subckt write_driver COL0 COL1 COL2 COL3 DIN0 DIN1 DIN2 DIN3 WRITE GO RWL
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS

* GO, inverted and delayed
* GON drives the drive gate, the delay pair only clears the latch
XPGON GON GO VDD VDD sg13_lv_pmos w=2u l=0.13u
XNGON GON GO VSS VSS sg13_lv_nmos w=1u l=0.13u
XPGD1 GD1 GON VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNGD1 GD1 GON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPGD2 GOND GD1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNGD2 GOND GD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* word-line gate, ends at once on GO low or at the end of the word line
* OK drives 32 column gates
XPOKA OKN GO VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPOKB OKN ENDN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNOKA OKN GO OKS VSS sg13_lv_nmos w=1.5u l=0.13u
XNOKB OKS ENDN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPOK OK OKN VDD VDD sg13_lv_pmos w=6u l=0.13u
XNOK OK OKN VSS VSS sg13_lv_nmos w=3u l=0.13u

* drive gate
* GOD rises two stages after GO, so WRITE, COL and DIN have settled before any
* drive turns on. It falls two stages late on GO low, after WLA and WLB, and at once
* on ENDD. Sized to drive four NAND3 gates.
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

* end of the word line: RWL seen high, now low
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

* drive enable and the later word-line arm, per column select
* DRVN drives four PD gates, ARM drives eight word-line gates. The ARMN and ARM pair
* holds WLA and WLB back until RBL has settled, about 100 ps at ff 1.32 V.
XPDRV0A DRVN0 GOD VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPDRV0B DRVN0 WRITE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPDRV0C DRVN0 COL0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNDRV0A DRVN0 GOD DRV0S VSS sg13_lv_nmos w=3u l=0.13u
XNDRV0B DRV0S WRITE DRV0T VSS sg13_lv_nmos w=3u l=0.13u
XNDRV0C DRV0T COL0 VSS VSS sg13_lv_nmos w=3u l=0.13u
XPDRV0 DRV0 DRVN0 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNDRV0 DRV0 DRVN0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPARMN0 ARMN0 DRV0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNARMN0 ARMN0 DRV0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPARM0 ARM0 ARMN0 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNARM0 ARM0 ARMN0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPDRV1A DRVN1 GOD VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPDRV1B DRVN1 WRITE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPDRV1C DRVN1 COL1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNDRV1A DRVN1 GOD DRV1S VSS sg13_lv_nmos w=3u l=0.13u
XNDRV1B DRV1S WRITE DRV1T VSS sg13_lv_nmos w=3u l=0.13u
XNDRV1C DRV1T COL1 VSS VSS sg13_lv_nmos w=3u l=0.13u
XPDRV1 DRV1 DRVN1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNDRV1 DRV1 DRVN1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPARMN1 ARMN1 DRV1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNARMN1 ARMN1 DRV1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPARM1 ARM1 ARMN1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNARM1 ARM1 ARMN1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPDRV2A DRVN2 GOD VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPDRV2B DRVN2 WRITE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPDRV2C DRVN2 COL2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNDRV2A DRVN2 GOD DRV2S VSS sg13_lv_nmos w=3u l=0.13u
XNDRV2B DRV2S WRITE DRV2T VSS sg13_lv_nmos w=3u l=0.13u
XNDRV2C DRV2T COL2 VSS VSS sg13_lv_nmos w=3u l=0.13u
XPDRV2 DRV2 DRVN2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNDRV2 DRV2 DRVN2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPARMN2 ARMN2 DRV2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNARMN2 ARMN2 DRV2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPARM2 ARM2 ARMN2 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNARM2 ARM2 ARMN2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPDRV3A DRVN3 GOD VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPDRV3B DRVN3 WRITE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPDRV3C DRVN3 COL3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNDRV3A DRVN3 GOD DRV3S VSS sg13_lv_nmos w=3u l=0.13u
XNDRV3B DRV3S WRITE DRV3T VSS sg13_lv_nmos w=3u l=0.13u
XNDRV3C DRV3T COL3 VSS VSS sg13_lv_nmos w=3u l=0.13u
XPDRV3 DRV3 DRVN3 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNDRV3 DRV3 DRVN3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPARMN3 ARMN3 DRV3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNARMN3 ARMN3 DRV3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPARM3 ARM3 ARMN3 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNARM3 ARM3 ARMN3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* data true and complement
* DINT drives 12 column gates
XPDINB0 DINB0 DIN0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNDINB0 DINB0 DIN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPDINT0 DINT0 DINB0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNDINT0 DINT0 DINB0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPDINB1 DINB1 DIN1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNDINB1 DINB1 DIN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPDINT1 DINT1 DINB1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNDINT1 DINT1 DINB1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPDINB2 DINB2 DIN2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNDINB2 DINB2 DIN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPDINT2 DINT2 DINB2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNDINT2 DINT2 DINB2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPDINB3 DINB3 DIN3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNDINB3 DINB3 DIN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPDINT3 DINT3 DINB3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNDINT3 DINT3 DINB3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 0
* The RBL pull-up and pull-down are stacks of two with one gate each, both off in
* standby, which leak 0.8 nA into a precharged RBL at ff 85 C 0.95 V. They settle
* 10 fF in under 100 ps at ss 1.08 V. WLA and WLB each carry 16 cells and 6 fF.
XPPD0A PD0 DRVN0 PD0S VDD sg13_lv_pmos w=2u l=0.13u
XPPD0B PD0S DINT0 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD0A PD0 DRVN0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD0B PD0 DINT0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU0A PUN0 DRV0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU0B PUN0 DINT0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU0A PUN0 DRV0 PU0S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU0B PU0S DINT0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB0A RBL0 PUN0 PB0 VDD sg13_lv_pmos w=3u l=0.13u
XPB0B PB0 PUN0 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB0A RBL0 PD0 NB0 VSS sg13_lv_nmos w=2u l=0.13u
XNB0B NB0 PD0 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA0A WLAN0 ARM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA0B WLAN0 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA0C WLAN0 DINB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA0A WLAN0 ARM0 WLA0S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA0B WLA0S OK WLA0T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA0C WLA0T DINB0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA0 WLA0 WLAN0 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA0 WLA0 WLAN0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB0A WLBN0 ARM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB0B WLBN0 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB0C WLBN0 DINT0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB0A WLBN0 ARM0 WLB0S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB0B WLB0S OK WLB0T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB0C WLB0T DINT0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB0 WLB0 WLBN0 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB0 WLB0 WLBN0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 1
XPPD1A PD1 DRVN1 PD1S VDD sg13_lv_pmos w=2u l=0.13u
XPPD1B PD1S DINT0 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD1A PD1 DRVN1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD1B PD1 DINT0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU1A PUN1 DRV1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU1B PUN1 DINT0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU1A PUN1 DRV1 PU1S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU1B PU1S DINT0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB1A RBL1 PUN1 PB1 VDD sg13_lv_pmos w=3u l=0.13u
XPB1B PB1 PUN1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB1A RBL1 PD1 NB1 VSS sg13_lv_nmos w=2u l=0.13u
XNB1B NB1 PD1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA1A WLAN1 ARM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA1B WLAN1 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA1C WLAN1 DINB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA1A WLAN1 ARM1 WLA1S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA1B WLA1S OK WLA1T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA1C WLA1T DINB0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA1 WLA1 WLAN1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA1 WLA1 WLAN1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB1A WLBN1 ARM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB1B WLBN1 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB1C WLBN1 DINT0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB1A WLBN1 ARM1 WLB1S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB1B WLB1S OK WLB1T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB1C WLB1T DINT0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB1 WLB1 WLBN1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB1 WLB1 WLBN1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 2
XPPD2A PD2 DRVN2 PD2S VDD sg13_lv_pmos w=2u l=0.13u
XPPD2B PD2S DINT0 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD2A PD2 DRVN2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD2B PD2 DINT0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU2A PUN2 DRV2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU2B PUN2 DINT0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU2A PUN2 DRV2 PU2S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU2B PU2S DINT0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB2A RBL2 PUN2 PB2 VDD sg13_lv_pmos w=3u l=0.13u
XPB2B PB2 PUN2 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB2A RBL2 PD2 NB2 VSS sg13_lv_nmos w=2u l=0.13u
XNB2B NB2 PD2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA2A WLAN2 ARM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA2B WLAN2 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA2C WLAN2 DINB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA2A WLAN2 ARM2 WLA2S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA2B WLA2S OK WLA2T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA2C WLA2T DINB0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA2 WLA2 WLAN2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA2 WLA2 WLAN2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB2A WLBN2 ARM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB2B WLBN2 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB2C WLBN2 DINT0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB2A WLBN2 ARM2 WLB2S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB2B WLB2S OK WLB2T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB2C WLB2T DINT0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB2 WLB2 WLBN2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB2 WLB2 WLBN2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 3
XPPD3A PD3 DRVN3 PD3S VDD sg13_lv_pmos w=2u l=0.13u
XPPD3B PD3S DINT0 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD3A PD3 DRVN3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD3B PD3 DINT0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU3A PUN3 DRV3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU3B PUN3 DINT0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU3A PUN3 DRV3 PU3S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU3B PU3S DINT0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB3A RBL3 PUN3 PB3 VDD sg13_lv_pmos w=3u l=0.13u
XPB3B PB3 PUN3 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB3A RBL3 PD3 NB3 VSS sg13_lv_nmos w=2u l=0.13u
XNB3B NB3 PD3 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA3A WLAN3 ARM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA3B WLAN3 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA3C WLAN3 DINB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA3A WLAN3 ARM3 WLA3S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA3B WLA3S OK WLA3T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA3C WLA3T DINB0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA3 WLA3 WLAN3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA3 WLA3 WLAN3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB3A WLBN3 ARM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB3B WLBN3 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB3C WLBN3 DINT0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB3A WLBN3 ARM3 WLB3S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB3B WLB3S OK WLB3T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB3C WLB3T DINT0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB3 WLB3 WLBN3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB3 WLB3 WLBN3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 4
XPPD4A PD4 DRVN0 PD4S VDD sg13_lv_pmos w=2u l=0.13u
XPPD4B PD4S DINT1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD4A PD4 DRVN0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD4B PD4 DINT1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU4A PUN4 DRV0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU4B PUN4 DINT1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU4A PUN4 DRV0 PU4S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU4B PU4S DINT1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB4A RBL4 PUN4 PB4 VDD sg13_lv_pmos w=3u l=0.13u
XPB4B PB4 PUN4 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB4A RBL4 PD4 NB4 VSS sg13_lv_nmos w=2u l=0.13u
XNB4B NB4 PD4 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA4A WLAN4 ARM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA4B WLAN4 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA4C WLAN4 DINB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA4A WLAN4 ARM0 WLA4S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA4B WLA4S OK WLA4T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA4C WLA4T DINB1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA4 WLA4 WLAN4 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA4 WLA4 WLAN4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB4A WLBN4 ARM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB4B WLBN4 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB4C WLBN4 DINT1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB4A WLBN4 ARM0 WLB4S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB4B WLB4S OK WLB4T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB4C WLB4T DINT1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB4 WLB4 WLBN4 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB4 WLB4 WLBN4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 5
XPPD5A PD5 DRVN1 PD5S VDD sg13_lv_pmos w=2u l=0.13u
XPPD5B PD5S DINT1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD5A PD5 DRVN1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD5B PD5 DINT1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU5A PUN5 DRV1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU5B PUN5 DINT1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU5A PUN5 DRV1 PU5S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU5B PU5S DINT1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB5A RBL5 PUN5 PB5 VDD sg13_lv_pmos w=3u l=0.13u
XPB5B PB5 PUN5 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB5A RBL5 PD5 NB5 VSS sg13_lv_nmos w=2u l=0.13u
XNB5B NB5 PD5 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA5A WLAN5 ARM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA5B WLAN5 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA5C WLAN5 DINB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA5A WLAN5 ARM1 WLA5S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA5B WLA5S OK WLA5T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA5C WLA5T DINB1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA5 WLA5 WLAN5 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA5 WLA5 WLAN5 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB5A WLBN5 ARM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB5B WLBN5 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB5C WLBN5 DINT1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB5A WLBN5 ARM1 WLB5S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB5B WLB5S OK WLB5T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB5C WLB5T DINT1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB5 WLB5 WLBN5 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB5 WLB5 WLBN5 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 6
XPPD6A PD6 DRVN2 PD6S VDD sg13_lv_pmos w=2u l=0.13u
XPPD6B PD6S DINT1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD6A PD6 DRVN2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD6B PD6 DINT1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU6A PUN6 DRV2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU6B PUN6 DINT1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU6A PUN6 DRV2 PU6S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU6B PU6S DINT1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB6A RBL6 PUN6 PB6 VDD sg13_lv_pmos w=3u l=0.13u
XPB6B PB6 PUN6 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB6A RBL6 PD6 NB6 VSS sg13_lv_nmos w=2u l=0.13u
XNB6B NB6 PD6 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA6A WLAN6 ARM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA6B WLAN6 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA6C WLAN6 DINB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA6A WLAN6 ARM2 WLA6S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA6B WLA6S OK WLA6T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA6C WLA6T DINB1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA6 WLA6 WLAN6 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA6 WLA6 WLAN6 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB6A WLBN6 ARM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB6B WLBN6 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB6C WLBN6 DINT1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB6A WLBN6 ARM2 WLB6S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB6B WLB6S OK WLB6T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB6C WLB6T DINT1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB6 WLB6 WLBN6 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB6 WLB6 WLBN6 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 7
XPPD7A PD7 DRVN3 PD7S VDD sg13_lv_pmos w=2u l=0.13u
XPPD7B PD7S DINT1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD7A PD7 DRVN3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD7B PD7 DINT1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU7A PUN7 DRV3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU7B PUN7 DINT1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU7A PUN7 DRV3 PU7S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU7B PU7S DINT1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB7A RBL7 PUN7 PB7 VDD sg13_lv_pmos w=3u l=0.13u
XPB7B PB7 PUN7 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB7A RBL7 PD7 NB7 VSS sg13_lv_nmos w=2u l=0.13u
XNB7B NB7 PD7 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA7A WLAN7 ARM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA7B WLAN7 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA7C WLAN7 DINB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA7A WLAN7 ARM3 WLA7S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA7B WLA7S OK WLA7T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA7C WLA7T DINB1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA7 WLA7 WLAN7 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA7 WLA7 WLAN7 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB7A WLBN7 ARM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB7B WLBN7 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB7C WLBN7 DINT1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB7A WLBN7 ARM3 WLB7S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB7B WLB7S OK WLB7T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB7C WLB7T DINT1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB7 WLB7 WLBN7 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB7 WLB7 WLBN7 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 8
XPPD8A PD8 DRVN0 PD8S VDD sg13_lv_pmos w=2u l=0.13u
XPPD8B PD8S DINT2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD8A PD8 DRVN0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD8B PD8 DINT2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU8A PUN8 DRV0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU8B PUN8 DINT2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU8A PUN8 DRV0 PU8S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU8B PU8S DINT2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB8A RBL8 PUN8 PB8 VDD sg13_lv_pmos w=3u l=0.13u
XPB8B PB8 PUN8 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB8A RBL8 PD8 NB8 VSS sg13_lv_nmos w=2u l=0.13u
XNB8B NB8 PD8 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA8A WLAN8 ARM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA8B WLAN8 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA8C WLAN8 DINB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA8A WLAN8 ARM0 WLA8S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA8B WLA8S OK WLA8T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA8C WLA8T DINB2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA8 WLA8 WLAN8 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA8 WLA8 WLAN8 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB8A WLBN8 ARM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB8B WLBN8 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB8C WLBN8 DINT2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB8A WLBN8 ARM0 WLB8S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB8B WLB8S OK WLB8T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB8C WLB8T DINT2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB8 WLB8 WLBN8 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB8 WLB8 WLBN8 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 9
XPPD9A PD9 DRVN1 PD9S VDD sg13_lv_pmos w=2u l=0.13u
XPPD9B PD9S DINT2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD9A PD9 DRVN1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD9B PD9 DINT2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU9A PUN9 DRV1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU9B PUN9 DINT2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU9A PUN9 DRV1 PU9S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU9B PU9S DINT2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB9A RBL9 PUN9 PB9 VDD sg13_lv_pmos w=3u l=0.13u
XPB9B PB9 PUN9 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB9A RBL9 PD9 NB9 VSS sg13_lv_nmos w=2u l=0.13u
XNB9B NB9 PD9 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA9A WLAN9 ARM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA9B WLAN9 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA9C WLAN9 DINB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA9A WLAN9 ARM1 WLA9S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA9B WLA9S OK WLA9T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA9C WLA9T DINB2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA9 WLA9 WLAN9 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA9 WLA9 WLAN9 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB9A WLBN9 ARM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB9B WLBN9 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB9C WLBN9 DINT2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB9A WLBN9 ARM1 WLB9S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB9B WLB9S OK WLB9T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB9C WLB9T DINT2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB9 WLB9 WLBN9 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB9 WLB9 WLBN9 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 10
XPPD10A PD10 DRVN2 PD10S VDD sg13_lv_pmos w=2u l=0.13u
XPPD10B PD10S DINT2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD10A PD10 DRVN2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD10B PD10 DINT2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU10A PUN10 DRV2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU10B PUN10 DINT2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU10A PUN10 DRV2 PU10S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU10B PU10S DINT2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB10A RBL10 PUN10 PB10 VDD sg13_lv_pmos w=3u l=0.13u
XPB10B PB10 PUN10 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB10A RBL10 PD10 NB10 VSS sg13_lv_nmos w=2u l=0.13u
XNB10B NB10 PD10 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA10A WLAN10 ARM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA10B WLAN10 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA10C WLAN10 DINB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA10A WLAN10 ARM2 WLA10S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA10B WLA10S OK WLA10T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA10C WLA10T DINB2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA10 WLA10 WLAN10 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA10 WLA10 WLAN10 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB10A WLBN10 ARM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB10B WLBN10 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB10C WLBN10 DINT2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB10A WLBN10 ARM2 WLB10S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB10B WLB10S OK WLB10T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB10C WLB10T DINT2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB10 WLB10 WLBN10 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB10 WLB10 WLBN10 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 11
XPPD11A PD11 DRVN3 PD11S VDD sg13_lv_pmos w=2u l=0.13u
XPPD11B PD11S DINT2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD11A PD11 DRVN3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD11B PD11 DINT2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU11A PUN11 DRV3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU11B PUN11 DINT2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU11A PUN11 DRV3 PU11S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU11B PU11S DINT2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB11A RBL11 PUN11 PB11 VDD sg13_lv_pmos w=3u l=0.13u
XPB11B PB11 PUN11 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB11A RBL11 PD11 NB11 VSS sg13_lv_nmos w=2u l=0.13u
XNB11B NB11 PD11 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA11A WLAN11 ARM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA11B WLAN11 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA11C WLAN11 DINB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA11A WLAN11 ARM3 WLA11S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA11B WLA11S OK WLA11T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA11C WLA11T DINB2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA11 WLA11 WLAN11 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA11 WLA11 WLAN11 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB11A WLBN11 ARM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB11B WLBN11 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB11C WLBN11 DINT2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB11A WLBN11 ARM3 WLB11S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB11B WLB11S OK WLB11T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB11C WLB11T DINT2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB11 WLB11 WLBN11 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB11 WLB11 WLBN11 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 12
XPPD12A PD12 DRVN0 PD12S VDD sg13_lv_pmos w=2u l=0.13u
XPPD12B PD12S DINT3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD12A PD12 DRVN0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD12B PD12 DINT3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU12A PUN12 DRV0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU12B PUN12 DINT3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU12A PUN12 DRV0 PU12S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU12B PU12S DINT3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB12A RBL12 PUN12 PB12 VDD sg13_lv_pmos w=3u l=0.13u
XPB12B PB12 PUN12 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB12A RBL12 PD12 NB12 VSS sg13_lv_nmos w=2u l=0.13u
XNB12B NB12 PD12 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA12A WLAN12 ARM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA12B WLAN12 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA12C WLAN12 DINB3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA12A WLAN12 ARM0 WLA12S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA12B WLA12S OK WLA12T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA12C WLA12T DINB3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA12 WLA12 WLAN12 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA12 WLA12 WLAN12 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB12A WLBN12 ARM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB12B WLBN12 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB12C WLBN12 DINT3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB12A WLBN12 ARM0 WLB12S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB12B WLB12S OK WLB12T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB12C WLB12T DINT3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB12 WLB12 WLBN12 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB12 WLB12 WLBN12 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 13
XPPD13A PD13 DRVN1 PD13S VDD sg13_lv_pmos w=2u l=0.13u
XPPD13B PD13S DINT3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD13A PD13 DRVN1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD13B PD13 DINT3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU13A PUN13 DRV1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU13B PUN13 DINT3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU13A PUN13 DRV1 PU13S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU13B PU13S DINT3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB13A RBL13 PUN13 PB13 VDD sg13_lv_pmos w=3u l=0.13u
XPB13B PB13 PUN13 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB13A RBL13 PD13 NB13 VSS sg13_lv_nmos w=2u l=0.13u
XNB13B NB13 PD13 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA13A WLAN13 ARM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA13B WLAN13 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA13C WLAN13 DINB3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA13A WLAN13 ARM1 WLA13S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA13B WLA13S OK WLA13T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA13C WLA13T DINB3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA13 WLA13 WLAN13 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA13 WLA13 WLAN13 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB13A WLBN13 ARM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB13B WLBN13 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB13C WLBN13 DINT3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB13A WLBN13 ARM1 WLB13S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB13B WLB13S OK WLB13T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB13C WLB13T DINT3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB13 WLB13 WLBN13 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB13 WLB13 WLBN13 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 14
XPPD14A PD14 DRVN2 PD14S VDD sg13_lv_pmos w=2u l=0.13u
XPPD14B PD14S DINT3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD14A PD14 DRVN2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD14B PD14 DINT3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU14A PUN14 DRV2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU14B PUN14 DINT3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU14A PUN14 DRV2 PU14S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU14B PU14S DINT3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB14A RBL14 PUN14 PB14 VDD sg13_lv_pmos w=3u l=0.13u
XPB14B PB14 PUN14 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB14A RBL14 PD14 NB14 VSS sg13_lv_nmos w=2u l=0.13u
XNB14B NB14 PD14 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA14A WLAN14 ARM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA14B WLAN14 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA14C WLAN14 DINB3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA14A WLAN14 ARM2 WLA14S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA14B WLA14S OK WLA14T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA14C WLA14T DINB3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA14 WLA14 WLAN14 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA14 WLA14 WLAN14 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB14A WLBN14 ARM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB14B WLBN14 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB14C WLBN14 DINT3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB14A WLBN14 ARM2 WLB14S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB14B WLB14S OK WLB14T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB14C WLB14T DINT3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB14 WLB14 WLBN14 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB14 WLB14 WLBN14 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* column 15
XPPD15A PD15 DRVN3 PD15S VDD sg13_lv_pmos w=2u l=0.13u
XPPD15B PD15S DINT3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNPD15A PD15 DRVN3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNPD15B PD15 DINT3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPPU15A PUN15 DRV3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPPU15B PUN15 DINT3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNPU15A PUN15 DRV3 PU15S VSS sg13_lv_nmos w=1.5u l=0.13u
XNPU15B PU15S DINT3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB15A RBL15 PUN15 PB15 VDD sg13_lv_pmos w=3u l=0.13u
XPB15B PB15 PUN15 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNB15A RBL15 PD15 NB15 VSS sg13_lv_nmos w=2u l=0.13u
XNB15B NB15 PD15 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPWLA15A WLAN15 ARM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA15B WLAN15 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLA15C WLAN15 DINB3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLA15A WLAN15 ARM3 WLA15S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA15B WLA15S OK WLA15T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLA15C WLA15T DINB3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLA15 WLA15 WLAN15 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLA15 WLA15 WLAN15 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPWLB15A WLBN15 ARM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB15B WLBN15 OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPWLB15C WLBN15 DINT3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNWLB15A WLBN15 ARM3 WLB15S VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB15B WLB15S OK WLB15T VSS sg13_lv_nmos w=1.0u l=0.13u
XNWLB15C WLB15T DINT3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPWLB15 WLB15 WLBN15 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWLB15 WLB15 WLBN15 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

.ends write_driver
