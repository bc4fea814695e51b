// Small stand-in for the routed sequencer, for tests/test_flow.py
// One register drives GO straight to its pin, so CLK to GO is the
// flip-flop's own arc. A second register drives every other output
// through a buffer. Every input reaches both registers' D or clear pins.
module sram_sequencer (CLK, RST_N, EN, WE, MODE, A, D, DONE, GO, RA, COL, DIN, WRITE, MODE_LOW);
  input CLK, RST_N, EN, WE, MODE, DONE;
  input [5:0] A;
  input [3:0] D;
  output GO, WRITE, MODE_LOW;
  output [3:0] RA, COL, DIN;
  wire done_n, clear_n, g1, g2, g3, g4, start, control;

  sg13g2_inv_1 u_done (.A(DONE), .Y(done_n));
  sg13g2_nor2b_1 u_clear (.A(DONE), .B_N(RST_N), .Y(clear_n));
  sg13g2_and4_1 u_g1 (.A(A[0]), .B(A[1]), .C(A[2]), .D(A[3]), .X(g1));
  sg13g2_and4_1 u_g2 (.A(A[4]), .B(A[5]), .C(D[0]), .D(D[1]), .X(g2));
  sg13g2_and4_1 u_g3 (.A(D[2]), .B(D[3]), .C(WE), .D(EN), .X(g3));
  sg13g2_and4_1 u_g4 (.A(MODE), .B(done_n), .C(RST_N), .D(EN), .X(g4));
  sg13g2_and4_1 u_start (.A(g1), .B(g2), .C(g3), .D(g4), .X(start));
  sg13g2_dfrbpq_1 u_go (.CLK(CLK), .D(start), .RESET_B(clear_n), .Q(GO));
  sg13g2_dfrbpq_1 u_control (.CLK(CLK), .D(start), .RESET_B(RST_N), .Q(control));
  sg13g2_buf_1 u_out0 (.A(control), .X(RA[0]));
  sg13g2_buf_1 u_out1 (.A(control), .X(RA[1]));
  sg13g2_buf_1 u_out2 (.A(control), .X(RA[2]));
  sg13g2_buf_1 u_out3 (.A(control), .X(RA[3]));
  sg13g2_buf_1 u_out4 (.A(control), .X(COL[0]));
  sg13g2_buf_1 u_out5 (.A(control), .X(COL[1]));
  sg13g2_buf_1 u_out6 (.A(control), .X(COL[2]));
  sg13g2_buf_1 u_out7 (.A(control), .X(COL[3]));
  sg13g2_buf_1 u_out8 (.A(control), .X(DIN[0]));
  sg13g2_buf_1 u_out9 (.A(control), .X(DIN[1]));
  sg13g2_buf_1 u_out10 (.A(control), .X(DIN[2]));
  sg13g2_buf_1 u_out11 (.A(control), .X(DIN[3]));
  sg13g2_buf_1 u_out12 (.A(control), .X(WRITE));
  sg13g2_buf_1 u_out13 (.A(control), .X(MODE_LOW));
endmodule
