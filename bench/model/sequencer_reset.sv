// Reset test of the sequencer and the model
`timescale 1ns / 1ps

// Every register starts unknown. RST_N is held low over the two rising CLK
// edges that the datasheet asks for (+reset_edges=N for another count) and
// then released between two edges. From that release on, GO, RA, COL, DIN,
// WRITE and MODE_LOW at the sequencer and DONE must never be unknown, and Q
// must not be once the first read after the reset has completed (DONE has
// fallen); Q has no defined value before it. EN stays high throughout, so an
// edge that the reset rule should block would start an access.
module sequencer_reset;

    localparam real PERIOD_NS = 10.0;
    localparam int  SEED      = 2203;

    logic       CLK, RST_N, EN, WE, MODE;
    logic [5:0] A;
    logic [3:0] D;
    wire  [3:0] Q;
    real        VDD, VDDA;

    sram64x4 #(
        .CORNER("tt"),
        .TEMP(27.0)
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

    localparam int OUTPUTS = 8;

    int    seed;
    int    reset_edges;
    int    unknowns;
    bit    released, read_started, read_done;
    bit    [OUTPUTS-1:0] seen;
    string names [0:OUTPUTS-1];

    function automatic logic [OUTPUTS-1:0] unknown_outputs();
        return {$isunknown(Q), $isunknown(dut.done), $isunknown(dut.mode_low), $isunknown(dut.write),
                $isunknown(dut.din), $isunknown(dut.col), $isunknown(dut.ra), $isunknown(dut.go)};
    endfunction

    // Count each output the first time it is unknown after the release
    function automatic void check_outputs();
        logic [OUTPUTS-1:0] found;
        found = unknown_outputs();
        if (!read_done)
            found[OUTPUTS-1] = 1'b0;
        for (int i = 0; i < OUTPUTS; i++)
            if (found[i] && !seen[i]) begin
                seen[i] = 1'b1;
                unknowns++;
                $display("sequencer_reset: %0.3f ns: %0s is unknown", $realtime, names[i]);
            end
    endfunction

    always @(Q or dut.done or dut.mode_low or dut.write or dut.din or dut.col or dut.ra or dut.go)
        if (released)
            check_outputs();

    always @(negedge dut.done)
        if (read_started && !read_done) begin
            read_done = 1'b1;
            check_outputs();
        end

    task automatic edge_with(input logic write, input logic [5:0] address, input logic [3:0] data);
        WE = write;
        A = address;
        D = data;
        #(0.5 * PERIOD_NS);
        CLK = 1'b1;
        #(0.5 * PERIOD_NS);
        CLK = 1'b0;
    endtask

    task automatic random_edge();
        edge_with($random(seed), $random(seed), $random(seed));
    endtask

    initial begin
        logic [5:0] address;
        logic [3:0] data;

        names = '{"GO", "RA", "COL", "DIN", "WRITE", "MODE_LOW", "DONE", "Q"};
        seed = SEED;
        unknowns = 0;
        seen = '0;
        released = 1'b0;
        read_started = 1'b0;
        read_done = 1'b0;
        if (!$value$plusargs("reset_edges=%d", reset_edges))
            reset_edges = 2;
        VDD = 1.2;
        VDDA = 1.2;
        MODE = 1'b0;
        EN = 1'b1;
        CLK = 1'b0;

        // Start from unknown registers, or the test could not see a short reset
        #0.001;
        if (unknown_outputs() !== 8'hff)
            $fatal(1, "sequencer_reset: outputs %b are not all unknown before the reset", unknown_outputs());
        RST_N = 1'b0;

        // Reset edges, release half a period after the last
        for (int i = 0; i < reset_edges; i++)
            random_edge();
        RST_N = 1'b1;
        released = 1'b1;
        check_outputs();

        // Two edges the sequencer must ignore, then a write and its read
        random_edge();
        random_edge();
        address = {4'd9, 2'd2};
        data = 4'b0110;
        edge_with(1'b1, address, data);
        fork
            edge_with(1'b0, address, 4'd0);
            @(posedge CLK) read_started = 1'b1;
        join
        edge_with(1'b0, address, 4'd0);
        EN = 1'b0;
        random_edge();
        random_edge();

        if (!read_done)
            $fatal(1, "sequencer_reset: the read after the reset never completed");
        if (Q !== data && Q !== 4'bx)
            $fatal(1, "sequencer_reset: the read after the reset returned %b, expected %b", Q, data);
        if (reset_edges == 2)
            $display("unknowns = %0d", unknowns);
        else
            $display("sequencer_reset: information: with RST_N low over %0d edges, %0d outputs were unknown after its release",
                     reset_edges, unknowns);
        $finish;
    end

endmodule
