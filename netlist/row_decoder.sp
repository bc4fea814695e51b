* Row decoder and word-line drivers

.subckt row_decoder RA0 RA1 RA2 RA3 GO STOP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15
+ RWL VDDA VDD VSS

* address true and complement
* small inverters, each drives two predecode gates
XPRAB0 RAB0 RA0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRAB0 RAB0 RA0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRAT0 RAT0 RAB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRAT0 RAT0 RAB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRAB1 RAB1 RA1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRAB1 RAB1 RA1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRAT1 RAT1 RAB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRAT1 RAT1 RAB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRAB2 RAB2 RA2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRAB2 RAB2 RA2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRAT2 RAT2 RAB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRAT2 RAT2 RAB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRAB3 RAB3 RA3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRAB3 RAB3 RA3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRAT3 RAT3 RAB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRAT3 RAT3 RAB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* predecode, PA from RA1 RA0 and PB from RA3 RA2
* each output drives four row gates
XPPAN0A PAN0 RAB1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPPAN0B PAN0 RAB0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNPAN0A PAN0 RAB1 PAN0S VSS sg13_lv_nmos w=0.6u l=0.13u
XNPAN0B PAN0S RAB0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPA0 PA0 PAN0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPA0 PA0 PAN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPPAN1A PAN1 RAB1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPPAN1B PAN1 RAT0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNPAN1A PAN1 RAB1 PAN1S VSS sg13_lv_nmos w=0.6u l=0.13u
XNPAN1B PAN1S RAT0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPA1 PA1 PAN1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPA1 PA1 PAN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPPAN2A PAN2 RAT1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPPAN2B PAN2 RAB0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNPAN2A PAN2 RAT1 PAN2S VSS sg13_lv_nmos w=0.6u l=0.13u
XNPAN2B PAN2S RAB0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPA2 PA2 PAN2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPA2 PA2 PAN2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPPAN3A PAN3 RAT1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPPAN3B PAN3 RAT0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNPAN3A PAN3 RAT1 PAN3S VSS sg13_lv_nmos w=0.6u l=0.13u
XNPAN3B PAN3S RAT0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPA3 PA3 PAN3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPA3 PA3 PAN3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPPBN0A PBN0 RAB3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPPBN0B PBN0 RAB2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNPBN0A PBN0 RAB3 PBN0S VSS sg13_lv_nmos w=0.6u l=0.13u
XNPBN0B PBN0S RAB2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPB0 PB0 PBN0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPB0 PB0 PBN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPPBN1A PBN1 RAB3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPPBN1B PBN1 RAT2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNPBN1A PBN1 RAB3 PBN1S VSS sg13_lv_nmos w=0.6u l=0.13u
XNPBN1B PBN1S RAT2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPB1 PB1 PBN1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPB1 PB1 PBN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPPBN2A PBN2 RAT3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPPBN2B PBN2 RAB2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNPBN2A PBN2 RAT3 PBN2S VSS sg13_lv_nmos w=0.6u l=0.13u
XNPBN2B PBN2S RAB2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPB2 PB2 PBN2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPB2 PB2 PBN2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPPBN3A PBN3 RAT3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPPBN3B PBN3 RAT2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNPBN3A PBN3 RAT3 PBN3S VSS sg13_lv_nmos w=0.6u l=0.13u
XNPBN3B PBN3S RAT2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPB3 PB3 PBN3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPB3 PB3 PBN3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* GO and STOP inputs
* one small gate on each input keeps the sequencer buffer edge fast
XPGON GON GO VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNGON GON GO VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPGOT GOT GON VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XNGOT GOT GON VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPSTOPN STOPN STOP VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNSTOPN STOPN STOP VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* footer gate, on for the whole access
* two stages sized for the 30 um footer gate
XPFGN FOOTGN GOT VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNFGN FOOTGN GOT VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPFG FOOTG FOOTGN VDD VDD sg13_lv_pmos w=4u l=0.13u
XNFG FOOTG FOOTGN VSS VSS sg13_lv_nmos w=2u l=0.13u

* delay the rising enable
* Minimum inverters, nine of them, set WL 110 ps after WLA and WLB at ff 1.32 V 85 C.
* They track the write driver across corners because both are plain gate chains.
XPD1 D1 GON VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND1 D1 GON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2 D2 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND2 D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD3 D3 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND3 D3 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD4 D4 D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND4 D4 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD5 D5 D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND5 D5 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD6 D6 D5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND6 D6 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD7 D7 D6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND7 D7 D6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD8 D8 D7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND8 D8 D7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD9 GODLY D8 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND9 GODLY D8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* enable, falls at once on GO low or STOP high
* EN drives 17 row gates
XPENA ENN GODLY VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPENB ENN GOT VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPENC ENN STOPN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNENA ENN GODLY ENS VSS sg13_lv_nmos w=2.0u l=0.13u
XNENB ENS GOT ENT VSS sg13_lv_nmos w=2.0u l=0.13u
XNENC ENT STOPN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPEN EN ENN VDD VDD sg13_lv_pmos w=6u l=0.13u
XNEN EN ENN VSS VSS sg13_lv_nmos w=3u l=0.13u

* row gates and word-line drivers
* Each WL carries 16 cells, 12 fF of wire and its VVSS driver gates, about 45 fF.
* The NAND3 pull-up is 1 um so WL falls quickly once EN drops.
XPG0A WLN0 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG0B WLN0 PA0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG0C WLN0 PB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG0A WLN0 EN G0S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG0B G0S PA0 G0T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG0C G0T PB0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW0 WL0 WLN0 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW0 WL0 WLN0 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG1A WLN1 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG1B WLN1 PA1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG1C WLN1 PB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG1A WLN1 EN G1S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG1B G1S PA1 G1T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG1C G1T PB0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW1 WL1 WLN1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW1 WL1 WLN1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG2A WLN2 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG2B WLN2 PA2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG2C WLN2 PB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG2A WLN2 EN G2S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG2B G2S PA2 G2T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG2C G2T PB0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW2 WL2 WLN2 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW2 WL2 WLN2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG3A WLN3 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG3B WLN3 PA3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG3C WLN3 PB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG3A WLN3 EN G3S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG3B G3S PA3 G3T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG3C G3T PB0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW3 WL3 WLN3 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW3 WL3 WLN3 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG4A WLN4 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG4B WLN4 PA0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG4C WLN4 PB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG4A WLN4 EN G4S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG4B G4S PA0 G4T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG4C G4T PB1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW4 WL4 WLN4 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW4 WL4 WLN4 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG5A WLN5 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG5B WLN5 PA1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG5C WLN5 PB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG5A WLN5 EN G5S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG5B G5S PA1 G5T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG5C G5T PB1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW5 WL5 WLN5 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW5 WL5 WLN5 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG6A WLN6 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG6B WLN6 PA2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG6C WLN6 PB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG6A WLN6 EN G6S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG6B G6S PA2 G6T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG6C G6T PB1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW6 WL6 WLN6 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW6 WL6 WLN6 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG7A WLN7 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG7B WLN7 PA3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG7C WLN7 PB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG7A WLN7 EN G7S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG7B G7S PA3 G7T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG7C G7T PB1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW7 WL7 WLN7 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW7 WL7 WLN7 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG8A WLN8 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG8B WLN8 PA0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG8C WLN8 PB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG8A WLN8 EN G8S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG8B G8S PA0 G8T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG8C G8T PB2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW8 WL8 WLN8 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW8 WL8 WLN8 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG9A WLN9 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG9B WLN9 PA1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG9C WLN9 PB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG9A WLN9 EN G9S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG9B G9S PA1 G9T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG9C G9T PB2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW9 WL9 WLN9 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW9 WL9 WLN9 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG10A WLN10 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG10B WLN10 PA2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG10C WLN10 PB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG10A WLN10 EN G10S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG10B G10S PA2 G10T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG10C G10T PB2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW10 WL10 WLN10 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW10 WL10 WLN10 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG11A WLN11 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG11B WLN11 PA3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG11C WLN11 PB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG11A WLN11 EN G11S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG11B G11S PA3 G11T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG11C G11T PB2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW11 WL11 WLN11 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW11 WL11 WLN11 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG12A WLN12 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG12B WLN12 PA0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG12C WLN12 PB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG12A WLN12 EN G12S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG12B G12S PA0 G12T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG12C G12T PB3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW12 WL12 WLN12 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW12 WL12 WLN12 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG13A WLN13 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG13B WLN13 PA1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG13C WLN13 PB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG13A WLN13 EN G13S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG13B G13S PA1 G13T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG13C G13T PB3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW13 WL13 WLN13 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW13 WL13 WLN13 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG14A WLN14 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG14B WLN14 PA2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG14C WLN14 PB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG14A WLN14 EN G14S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG14B G14S PA2 G14T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG14C G14T PB3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW14 WL14 WLN14 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW14 WL14 WLN14 VSS VSS sg13_lv_nmos w=2u l=0.13u
XPG15A WLN15 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG15B WLN15 PA3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPG15C WLN15 PB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNG15A WLN15 EN G15S VSS sg13_lv_nmos w=1.2u l=0.13u
XNG15B G15S PA3 G15T VSS sg13_lv_nmos w=1.2u l=0.13u
XNG15C G15T PB3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW15 WL15 WLN15 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNW15 WL15 WLN15 VSS VSS sg13_lv_nmos w=2u l=0.13u

* replica word line, a copy of one row
* same gate and driver as a row, so RWL tracks the real WL
XPGRA RWLN EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPGRB RWLN VDD VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPGRC RWLN VDD VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNGRA RWLN EN GRS VSS sg13_lv_nmos w=1.2u l=0.13u
XNGRB GRS VDD GRT VSS sg13_lv_nmos w=1.2u l=0.13u
XNGRC GRT VDD VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPWR RWL RWLN VDD VDD sg13_lv_pmos w=4u l=0.13u
XNWR RWL RWLN VSS VSS sg13_lv_nmos w=2u l=0.13u

* VVSS drivers on VDDA over one shared footer
* 12 um pull-down and 30 um footer, about 80 ohm in series, hold VVSS under 100 mV
* at ff 1.32 V with 16 cells reading. 1 um fingers leak a third of one wide finger,
* and the footer, off in standby, holds the 16 pull-downs to about 16 nA at ff 85 C 0.95 V.
* 1 um pull-up restores VVSS during the precharge.
XPV0 VVSS0 WL0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV0 VVSS0 WL0 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV1 VVSS1 WL1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV1 VVSS1 WL1 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV2 VVSS2 WL2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV2 VVSS2 WL2 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV3 VVSS3 WL3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV3 VVSS3 WL3 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV4 VVSS4 WL4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV4 VVSS4 WL4 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV5 VVSS5 WL5 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV5 VVSS5 WL5 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV6 VVSS6 WL6 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV6 VVSS6 WL6 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV7 VVSS7 WL7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV7 VVSS7 WL7 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV8 VVSS8 WL8 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV8 VVSS8 WL8 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV9 VVSS9 WL9 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV9 VVSS9 WL9 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV10 VVSS10 WL10 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV10 VVSS10 WL10 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV11 VVSS11 WL11 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV11 VVSS11 WL11 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV12 VVSS12 WL12 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV12 VVSS12 WL12 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV13 VVSS13 WL13 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV13 VVSS13 WL13 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV14 VVSS14 WL14 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV14 VVSS14 WL14 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XPV15 VVSS15 WL15 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV15 VVSS15 WL15 FOOT VSS sg13_lv_nmos w=12u l=0.13u ng=12
XNF FOOT FOOTG VSS VSS sg13_lv_nmos w=30u l=0.13u ng=30

.ends row_decoder
