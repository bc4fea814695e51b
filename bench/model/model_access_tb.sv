// Model access harness
`timescale 1ns / 1ps

// The accesses and CLK edges of bench/access_fast.sp and bench/access_low.sp:
// reset over two edges, a write of row 15, a read of row 0 and a read of the
// written word, at the published minimum period of the range. Run with
// +range=fast or +range=low (and +vdd=V for another supply), and set CORNER
// and TEMP with -P or defparam.
module model_access_tb #(
    parameter      CORNER = "tt",
    parameter real TEMP   = 27.0
);

    localparam real FAST_PERIOD_NS = 10.0;
    localparam real LOW_PERIOD_NS  = 23.0;
    localparam int  FIRST_ACCESS   = 4;

    // Written word: row 15, select 3, data 0101
    localparam logic [3:0] ROW    = 4'd15;
    localparam logic [1:0] SELECT = 2'd3;
    localparam logic [3:0] DATA   = 4'b0101;

    logic       CLK, RST_N, EN, WE, MODE;
    logic [5:0] A;
    logic [3:0] D;
    wire  [3:0] Q;
    real        VDD, VDDA;

    sram64x4 #(
        .CORNER(CORNER),
        .TEMP(TEMP)
    ) dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .WE(WE),
        .MODE(MODE),
        .A(A),
        .D(D),
        .Q(Q),
        .VDD(VDD),
        .VDDA(VDDA)
    );

    real   period;
    string range;
    int    errors;
    real   q_change_ns;

    always @(Q)
        q_change_ns = $realtime;

    // Apply an access's inputs on the falling edge before its CLK edge
    task automatic inputs(input logic enable, input logic write, input logic [3:0] row, input logic [3:0] data);
        EN = enable;
        WE = write;
        A = {row, SELECT};
        D = data;
    endtask

    function automatic real rise_ns(input int index);
        return (FIRST_ACCESS + index + 0.5) * period;
    endfunction

    // Check a read at the end of its cycle and time its last Q change
    task automatic check_read(input int index, input logic [3:0] expected);
        real rise;
        rise = rise_ns(index);
        #(rise + 0.95 * period - $realtime);
        if (Q !== expected) begin
            $display("Error: read %0d returned %b, expected %b", index, Q, expected);
            errors++;
        end else if (q_change_ns <= rise) begin
            $display("Error: Q did not change after the CLK edge of read %0d", index);
            errors++;
        end else begin
            $display("model_t_access_ns = %.4f", q_change_ns - rise);
        end
    endtask

    // Clock from half a period
    initial begin
        CLK = 1'b0;
        wait (period > 0.0);
        #(0.5 * period);
        forever begin
            CLK = 1'b1;
            #(0.5 * period);
            CLK = 1'b0;
            #(0.5 * period);
        end
    end

    initial begin
        real supply;

        if (!$value$plusargs("range=%s", range))
            range = "fast";
        if (range == "fast") begin
            period = FAST_PERIOD_NS;
            supply = 1.2;
            MODE = 1'b0;
        end else if (range == "low") begin
            period = LOW_PERIOD_NS;
            supply = 0.9;
            MODE = 1'b1;
        end else begin
            $fatal(1, "model_access_tb: +range=%s is neither fast nor low", range);
        end
        void'($value$plusargs("vdd=%f", supply));
        VDD = supply;
        VDDA = supply;
        $display("model_access_tb: corner %0s, %0.1f C, %s range, %.3f V, period %.1f ns",
                 CORNER, TEMP, range, supply, period);

        // Checkerboard in the cells, output latch at 0, as the decks preload
        for (int row = 0; row < 16; row++)
            for (int column = 0; column < 16; column++)
                dut.core.load_cell(row, column, (row + column) % 2);
        dut.core.preset_q(4'b0000);

        // Reset over two edges, then the three accesses
        RST_N = 1'b0;
        inputs(1'b0, 1'b0, 4'd0, 4'd0);
        #(2 * period);
        RST_N = 1'b1;
        #((FIRST_ACCESS + 0) * period - $realtime);
        inputs(1'b1, 1'b1, ROW, DATA);
        #((FIRST_ACCESS + 1) * period - $realtime);
        inputs(1'b1, 1'b0, 4'd0, 4'd0);
        #((FIRST_ACCESS + 2) * period - $realtime);
        inputs(1'b1, 1'b0, ROW, 4'd0);
        check_read(1, 4'b1111);
        #((FIRST_ACCESS + 3) * period - $realtime);
        inputs(1'b0, 1'b0, ROW, 4'd0);
        check_read(2, DATA);

        $display("model_window_flags = %0d", dut.window_flags);
        $display("model_core_flags = %0d", dut.core.flags);
        $display("model_read_errors = %0d", errors);
        if (dut.window_flags != 0 || dut.core.flags != 0) begin
            $display("Error: the model flagged %0d CLK edges near DONE's fall and %0d supply or table faults",
                     dut.window_flags, dut.core.flags);
            errors++;
        end
        if (errors != 0)
            $fatal(1, "model_access_tb: %0d errors", errors);
        $finish;
    end

endmodule
