* GO entry delay

* GO reaches the blocks only after RA, COL, DIN and WRITE have settled, so
* the core tolerates the sequencer's skew between them. Only the rise is
* delayed: a reset or DONE still ends the access within two gates.
.subckt go_delay GO GO_CORE VDD VSS

* rise delay, two long-channel stages, about 0.3 ns at ss 1.08 V 0 C
XP1 G1 GO VDD VDD sg13_lv_pmos w=0.30u l=0.50u
XN1 G1 GO VSS VSS sg13_lv_nmos w=0.15u l=0.50u
XP2 G2 G1 VDD VDD sg13_lv_pmos w=0.30u l=0.50u
XN2 G2 G1 VSS VSS sg13_lv_nmos w=0.15u l=0.50u

* GO and delayed GO
XPA GN GO VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB GN G2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNA GN GO NS VSS sg13_lv_nmos w=0.90u l=0.13u
XNB NS G2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u

* driver for the GO gates of the three blocks and 40 um of wire, about 20 fF
XPD GO_CORE GN VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XND GO_CORE GN VSS VSS sg13_lv_nmos w=1.5u l=0.13u

.ends go_delay
