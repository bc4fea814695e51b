* Replica bitline timer

* Plain inverter for logic
.subckt rt_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends rt_inv

* Delay stage: long channels give about three plain gate delays per stage
.subckt rt_slow A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.30u l=0.50u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.50u
.ends rt_slow

* Longer delay stage; in place of a plain stage it added 0.23 ns to STOP at ss 0.85 V 0 C
.subckt rt_slow_long A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.30u l=0.80u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.80u
.ends rt_slow_long

.subckt rt_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XNA Y A N1 VSS sg13_lv_nmos w=0.45u l=0.13u
XNB N1 B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends rt_nand2

.subckt rt_nor2 A B Y VDD VSS
XPA P1 A VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XPB Y B P1 VDD sg13_lv_pmos w=0.90u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends rt_nor2


.subckt replica_timer RBL_REP RWL GO WRITE MODE_LOW STOP SAE PRE_N DONE VDDA VDD VSS

* replica precharge and detector, the same devices as a column's
XPPRE RBL_REP PRE_N VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
XPD DET RBL_REP VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XND DET RBL_REP VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* fast-range delay after the detector
* three stages put STOP near twice the nominal cell delay at ss 1.08 V
XF1 DET F1 VDD VSS rt_slow
XF2 F1  F2 VDD VSS rt_slow
XF3 F2  DF_N VDD VSS rt_slow
XF4 DF_N DF VDD VSS rt_inv

* extra delay for the low-voltage range, where the cell slows more than logic
* (cell to stage delay ratio 2.7 at ss 1.08 V, 4.3 at ss 0.85 V)
* The middle stage is the longer one: with three plain stages the mismatch bench
* held replica_ratio_low at ss_cold to 1.19 to 1.20 (mean minus 3 sigma).
XL1 DF_N L1 VDD VSS rt_slow
XL2 L1 L2 VDD VSS rt_slow_long
XL3 L2 DL VDD VSS rt_slow
XMI MODE_LOW MODE_N VDD VSS rt_inv

* STOP set: SET_N = not (DF and GO and (MODE_N or DL)), one gate after the delay
XPT1 SET_N DF VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPT2 SET_N GO VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPT3 SET_N MODE_N PT VDD sg13_lv_pmos w=1.20u l=0.13u
XPT4 PT DL VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XNT1 SET_N DF NT1 VSS sg13_lv_nmos w=0.90u l=0.13u
XNT2 NT1 GO NT2 VSS sg13_lv_nmos w=0.90u l=0.13u
XNT3 NT2 MODE_N VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XNT4 NT2 DL VSS VSS sg13_lv_nmos w=0.90u l=0.13u

* STOP latch, NAND pair, cleared while GO is low
* the STOP NAND drives the decoder enable, the SAE gate and the pulse chain
XPQ1 STOP SET_N VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XPQ2 STOP STOP_B VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XNQ1 STOP SET_N NQ VSS sg13_lv_nmos w=1.20u l=0.13u
XNQ2 NQ STOP_B VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XQB GO STOP STOP_B VDD VSS rt_nand2

* SAE pulse width, three stages, long enough for the latch at ss 0.85 V
XP1 STOP P1 VDD VSS rt_slow
XP2 P1 P2 VDD VSS rt_slow
XP3 P2 STOP_DN VDD VSS rt_slow

* SAE = STOP and not STOP_D and not WRITE, NAND3 and driver
* STOP is next to the output because it arrives last; the 1.2 um stack drives the
* SAE driver, which sets the read access after STOP.
XWI WRITE WRITE_N VDD VSS rt_inv
XPA1 SAE_I STOP VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA2 SAE_I STOP_DN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA3 SAE_I WRITE_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNA1 SAE_I STOP NA1 VSS sg13_lv_nmos w=1.20u l=0.13u
XNA2 NA1 STOP_DN NA2 VSS sg13_lv_nmos w=1.20u l=0.13u
XNA3 NA2 WRITE_N VSS VSS sg13_lv_nmos w=1.20u l=0.13u
* SAE drives the eight set gates of the output latches and 131 um of wire,
* about 40 fF; 3/1.5 um took 60 ps off the access at ss 1.08 V against 2/1 um
XPSA SAE SAE_I VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XNSA SAE SAE_I VSS VSS sg13_lv_nmos w=1.50u l=0.13u

* precharge back on once SAE has fallen
XC1 STOP_DN C1 VDD VSS rt_inv
XC2 C1 C2 VDD VSS rt_inv
XC3 C2 PCH VDD VSS rt_inv

* GO held for a while after it falls, so that a reset ends WLA and WLB
* before the precharge drives RBL into half-selected cells
XG1 GO G1 VDD VSS rt_slow
XG2 G1 GO_D VDD VSS rt_slow
XGN GO GO_D GO_HN VDD VSS rt_nor2

* PRE_N = GO held and not PCH
XPN GO_HN PCH PRE_I VDD VSS rt_nor2
* buffer for 17 precharge gates and 58 um of wire
XPB1 PRE_I PRE_IB VDD VSS rt_inv
XPPB PRE_N PRE_IB VDD VDD sg13_lv_pmos w=2.40u l=0.13u
XNPB PRE_N PRE_IB VSS VSS sg13_lv_nmos w=1.20u l=0.13u

* DONE once the replica is restored, after a margin for the slowest RBL
* DONE does not wait for GO to fall: PCH_D is the last chain to reset after
* GO falls, so DONE stays high until the timer is back at rest and the
* sequencer sees it busy until then.
XD1 PCH D1 VDD VSS rt_slow
XD2 D1 PCH_D VDD VSS rt_slow
XDI DET DET_N VDD VSS rt_inv
XRI RWL RWL_N VDD VSS rt_inv
XDA1 PCH_D DA VDD VSS rt_inv
XDA2 DET_N RWL_N DB VDD VSS rt_nand2
XDN DA DB DONE_I VDD VSS rt_nor2
XDO DONE_I DONE_B VDD VSS rt_inv
XDO2 DONE_B DONE VDD VSS rt_inv

.ends replica_timer
