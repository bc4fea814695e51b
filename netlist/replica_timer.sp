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

* Delay stage that GO low sets high at once
* The wide series NMOS adds about a fifteenth to the slow pull-down's resistance.
.subckt rt_slow_set A GO Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.30u l=0.50u
XPG Y GO VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNA Y A NS VSS sg13_lv_nmos w=0.15u l=0.50u
XNG NS GO VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ends rt_slow_set

* Delay stage that GO low (GON high) clears at once
.subckt rt_slow_clear A GON Y VDD VSS
XPG PS GON VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XPA Y A PS VDD sg13_lv_pmos w=0.30u l=0.50u
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.50u
XNG Y GON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends rt_slow_clear

.subckt rt_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XNA Y A N1 VSS sg13_lv_nmos w=0.45u l=0.13u
XNB N1 B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends rt_nand2


.subckt replica_timer RBL_REP RWL GO WRITE WRITE_END MODE_LOW STOP SAE PRE_N DONE VDDA VDD VSS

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

* STOP set: SET_N = not (DF and GO and (MODE_N or WRITE or DL)), one gate after the delay
* A write skips the low-range delay, which only the cell's read current needs.
* The shorter word line brought the write's DONE 1.4 ns sooner at ss 0.85 V 0 C.
XPT1 SET_N DF VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPT2 SET_N GO VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPT3 SET_N MODE_N PT VDD sg13_lv_pmos w=1.80u l=0.13u
XPT5 PT WRITE PT2 VDD sg13_lv_pmos w=1.80u l=0.13u
XPT4 PT2 DL VDD VDD sg13_lv_pmos w=1.80u l=0.13u
XNT1 SET_N DF NT1 VSS sg13_lv_nmos w=0.90u l=0.13u
XNT2 NT1 GO NT2 VSS sg13_lv_nmos w=0.90u l=0.13u
XNT3 NT2 MODE_N VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XNT5 NT2 WRITE VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XNT4 NT2 DL VSS VSS sg13_lv_nmos w=0.90u l=0.13u

* STOP latch, NAND pair, cleared while GO is low
* the STOP NAND drives the decoder enable, the SAE gate and the pulse chain
XPQ1 STOP SET_N VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XPQ2 STOP STOP_B VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XNQ1 STOP SET_N NQ VSS sg13_lv_nmos w=1.20u l=0.13u
XNQ2 NQ STOP_B VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XQB GO STOP STOP_B VDD VSS rt_nand2

* GO inverted for the resets of the slow stages
XGI GO GON VDD VSS rt_inv

* SAE pulse width, three stages, long enough for the latch at ss 0.85 V
* GO low resets each stage at once, so the timer rests a few gates after GO.
XP1 STOP GO P1 VDD VSS rt_slow_set
XP2 P1 GON P2 VDD VSS rt_slow_clear
XP3 P2 GO STOP_DN VDD VSS rt_slow_set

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
* SAE drives the eight set gates of the output latches and 56 um of wire,
* about 21 fF; 3/1.5 um took 60 ps off the access at ss 1.08 V against 2/1 um
* when the wire was 131 um
XPSA SAE SAE_I VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XNSA SAE SAE_I VSS VSS sg13_lv_nmos w=1.50u l=0.13u

* precharge back on once SAE has fallen
XC1 STOP_DN C1 VDD VSS rt_inv
XC2 C1 C2 VDD VSS rt_inv
XC3 C2 PCH VDD VSS rt_inv

* PRE_N = not (WRITE_END and (PCH or not GO))
* In a write the precharge waits for WRITE_END, the write driver's report that
* its dummy WLA line is low at the far row, so no RBL is driven into a cell
* whose WLA or WLB is still open. That holds after a reset too.
* The OAI and PRE_ON are twice a plain gate, because in a write the precharge
* waits for them after WRITE_END.
XPPE1 PRE_I WRITE_END VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XPPE2 PRE_I PCH PP VDD sg13_lv_pmos w=2.40u l=0.13u
XPPE3 PP GON VDD VDD sg13_lv_pmos w=2.40u l=0.13u
XNPE1 PRE_I WRITE_END NP VSS sg13_lv_nmos w=1.20u l=0.13u
XNPE2 NP PCH VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XNPE3 NP GON VSS VSS sg13_lv_nmos w=1.20u l=0.13u
* buffer for 17 precharge gates and 56 um of wire
XPPB1 PRE_ON PRE_I VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XNPB1 PRE_ON PRE_I VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPPB PRE_N PRE_ON VDD VDD sg13_lv_pmos w=2.40u l=0.13u
XNPB PRE_N PRE_ON VSS VSS sg13_lv_nmos w=1.20u l=0.13u

* DONE once the replica is restored, after a margin for the slowest RBL
* The margin runs from the precharge's return within the access (PCH and
* WRITE_END), so a write's RBLs get the same restore as a read's. PRE_ON itself
* can't start it, because it is high at rest and falls three gates after GO, long
* enough for the first stage to pass a false DONE. GO low resets both stages at
* once, and DONE falls a few gates after GO.
XPW1 PCH WRITE_END PCH_WN VDD VSS rt_nand2
XPW2 PCH_WN PCH_W VDD VSS rt_inv
XD1 PCH_W GO D1 VDD VSS rt_slow_set
XD2 D1 GON PCH_D VDD VSS rt_slow_clear
XDI DET DET_N VDD VSS rt_inv
XRI RWL RWL_N VDD VSS rt_inv
* DONE = PCH_D and DET_N and RWL_N and GO, a NAND4 and its driver
* GO clears DONE within two gates. DET_N comes last in a read or a write, so it
* sits next to the output. The detector chain has no reset, so DF must be low
* again before the next GO: it falls three slow stages after DET, and the next
* GO comes only after the sequencer's reaction to DONE, its window and the launch.
XPDN1 DONE_N DET_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPDN2 DONE_N GO VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPDN3 DONE_N PCH_D VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPDN4 DONE_N RWL_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNDN1 DONE_N DET_N DN1 VSS sg13_lv_nmos w=1.20u l=0.13u
XNDN2 DN1 GO DN2 VSS sg13_lv_nmos w=1.20u l=0.13u
XNDN3 DN2 PCH_D DN3 VSS sg13_lv_nmos w=1.20u l=0.13u
XNDN4 DN3 RWL_N VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XPDO DONE DONE_N VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XNDO DONE DONE_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u

.ends replica_timer
