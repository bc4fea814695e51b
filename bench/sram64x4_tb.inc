* sram64x4 with its sequencer in d_cosim, for the whole-macro benches
* The sequencer runs in Icarus; one kit buffer on each of its ports gives the
* pins a real load and the blocks a real edge. VDDS feeds these buffers, so
* the core's supplies carry no sequencer current.

* Corner of the MOS models, for the sequencer's launch table and the benches'
* DONE window; the parameters are global, so a deck can read them too.
* The kit's corner sections set sg13g2_lv_nmos_ctl to a value of their own, and
* each mismatch section to that of its corner. A model set that matches none
* raises no bit, and the sequencer stops the run.
.param corner_tt={abs(sg13g2_lv_nmos_ctl - 1.2080) < 1e-4}
.param corner_ss={abs(sg13g2_lv_nmos_ctl - 0.4939) < 1e-4}
.param corner_ff={abs(sg13g2_lv_nmos_ctl - 1.4310) < 1e-4}
.param corner_sf={abs(sg13g2_lv_nmos_ctl - 0.8509) < 1e-4}
.param corner_fs={abs(sg13g2_lv_nmos_ctl - 1.3195) < 1e-4}

.subckt sram64x4_seq CLK RST_N EN WE MODE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE GO RA0 RA1 RA2 RA3 COL0 COL1 COL2 COL3 DIN0 DIN1 DIN2 DIN3 WRITE MODE_LOW VDDS VSS params: vsup=1.2

* pin buffers
Xin_clk CLK_B CLK VDDS VSS sg13g2_buf_1
Xin_rst_n RST_N_B RST_N VDDS VSS sg13g2_buf_1
Xin_en EN_B EN VDDS VSS sg13g2_buf_1
Xin_we WE_B WE VDDS VSS sg13g2_buf_1
Xin_mode MODE_B MODE VDDS VSS sg13g2_buf_1
Xin_a5 A5_B A5 VDDS VSS sg13g2_buf_1
Xin_a4 A4_B A4 VDDS VSS sg13g2_buf_1
Xin_a3 A3_B A3 VDDS VSS sg13g2_buf_1
Xin_a2 A2_B A2 VDDS VSS sg13g2_buf_1
Xin_a1 A1_B A1 VDDS VSS sg13g2_buf_1
Xin_a0 A0_B A0 VDDS VSS sg13g2_buf_1
Xin_d3 D3_B D3 VDDS VSS sg13g2_buf_1
Xin_d2 D2_B D2 VDDS VSS sg13g2_buf_1
Xin_d1 D1_B D1 VDDS VSS sg13g2_buf_1
Xin_d0 D0_B D0 VDDS VSS sg13g2_buf_1
Xin_done DONE_B DONE VDDS VSS sg13g2_buf_1

Vcorner_tt CORNER_TT VSS {corner_tt * vsup}
Vcorner_ss CORNER_SS VSS {corner_ss * vsup}
Vcorner_ff CORNER_FF VSS {corner_ff * vsup}
Vcorner_sf CORNER_SF VSS {corner_sf * vsup}
Vcorner_fs CORNER_FS VSS {corner_fs * vsup}

* bridges and sequencer
* The wrapper counts the d_cosim delay and the bridges' 15 ps in the launch.
* The d_cosim delay must be at least the bench's TMAX.
.model seq_in adc_bridge in_low={vsup/2} in_high={vsup/2} rise_delay=10p fall_delay=10p
.model seq_out dac_bridge out_low=0 out_high={vsup} out_undef={vsup/2} t_rise=10p t_fall=10p
.model seq_logic d_cosim delay=300p simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"]
Ain [CORNER_TT CORNER_SS CORNER_FF CORNER_SF CORNER_FS CLK_B RST_N_B EN_B WE_B MODE_B A5_B A4_B A3_B A2_B A1_B A0_B D3_B D2_B D1_B D0_B DONE_B]
+ [tt_d ss_d ff_d sf_d fs_d clk_d rst_n_d en_d we_d mode_d a5_d a4_d a3_d a2_d a1_d a0_d d3_d d2_d d1_d d0_d done_d] seq_in
Aseq [tt_d ss_d ff_d sf_d fs_d clk_d rst_n_d en_d we_d mode_d a5_d a4_d a3_d a2_d a1_d a0_d d3_d d2_d d1_d d0_d done_d]
+ [go_d ra3_d ra2_d ra1_d ra0_d col3_d col2_d col1_d col0_d din3_d din2_d din1_d din0_d write_d mode_low_d] seq_logic
Aout [go_d ra3_d ra2_d ra1_d ra0_d col3_d col2_d col1_d col0_d din3_d din2_d din1_d din0_d write_d mode_low_d]
+ [GO_DAC RA3_DAC RA2_DAC RA1_DAC RA0_DAC COL3_DAC COL2_DAC COL1_DAC COL0_DAC DIN3_DAC DIN2_DAC DIN1_DAC DIN0_DAC WRITE_DAC MODE_LOW_DAC] seq_out

* control buffers
Xout_go GO GO_DAC VDDS VSS sg13g2_buf_1
Xout_ra3 RA3 RA3_DAC VDDS VSS sg13g2_buf_1
Xout_ra2 RA2 RA2_DAC VDDS VSS sg13g2_buf_1
Xout_ra1 RA1 RA1_DAC VDDS VSS sg13g2_buf_1
Xout_ra0 RA0 RA0_DAC VDDS VSS sg13g2_buf_1
Xout_col3 COL3 COL3_DAC VDDS VSS sg13g2_buf_1
Xout_col2 COL2 COL2_DAC VDDS VSS sg13g2_buf_1
Xout_col1 COL1 COL1_DAC VDDS VSS sg13g2_buf_1
Xout_col0 COL0 COL0_DAC VDDS VSS sg13g2_buf_1
Xout_din3 DIN3 DIN3_DAC VDDS VSS sg13g2_buf_1
Xout_din2 DIN2 DIN2_DAC VDDS VSS sg13g2_buf_1
Xout_din1 DIN1 DIN1_DAC VDDS VSS sg13g2_buf_1
Xout_din0 DIN0 DIN0_DAC VDDS VSS sg13g2_buf_1
Xout_write WRITE WRITE_DAC VDDS VSS sg13g2_buf_1
Xout_mode_low MODE_LOW MODE_LOW_DAC VDDS VSS sg13g2_buf_1

.ends sram64x4_seq


.subckt sram64x4_tb CLK RST_N EN WE MODE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VDDA VDDS VSS params: vsup=1.2
Xseq CLK RST_N EN WE MODE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE GO RA0 RA1 RA2 RA3 COL0 COL1 COL2 COL3 DIN0 DIN1 DIN2 DIN3 WRITE MODE_LOW VDDS VSS sram64x4_seq vsup={vsup}
Xcore GO RA0 RA1 RA2 RA3 COL0 COL1 COL2 COL3 DIN0 DIN1 DIN2 DIN3 WRITE MODE_LOW DONE Q0 Q1 Q2 Q3 VDD VDDA VSS sram_core
.ends sram64x4_tb


* The same with RA, COL, DIN and WRITE arriving late at the core
* A kit delay gate after each of their buffers stands for the routed
* sequencer's skew behind GO; the bench prints the skew it measures.
.subckt sram64x4_tb_skew CLK RST_N EN WE MODE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VDDA VDDS VSS params: vsup=1.2
Xseq CLK RST_N EN WE MODE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE GO RA0_EARLY RA1_EARLY RA2_EARLY RA3_EARLY COL0_EARLY COL1_EARLY COL2_EARLY COL3_EARLY DIN0_EARLY DIN1_EARLY DIN2_EARLY DIN3_EARLY WRITE_EARLY MODE_LOW VDDS VSS sram64x4_seq vsup={vsup}
Xlate_ra0 RA0 RA0_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xlate_ra1 RA1 RA1_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xlate_ra2 RA2 RA2_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xlate_ra3 RA3 RA3_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xlate_col0 COL0 COL0_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xlate_col1 COL1 COL1_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xlate_col2 COL2 COL2_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xlate_col3 COL3 COL3_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xlate_din0 DIN0 DIN0_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xlate_din1 DIN1 DIN1_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xlate_din2 DIN2 DIN2_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xlate_din3 DIN3 DIN3_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xlate_write WRITE WRITE_EARLY VDDS VSS sg13g2_dlygate4sd3_1
Xcore GO RA0 RA1 RA2 RA3 COL0 COL1 COL2 COL3 DIN0 DIN1 DIN2 DIN3 WRITE MODE_LOW DONE Q0 Q1 Q2 Q3 VDD VDDA VSS sram_core
.ends sram64x4_tb_skew
