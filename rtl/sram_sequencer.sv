// sram64x4 access sequencer
`timescale 1ns / 1ps

module sram_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       WE,
    input  logic       MODE,
    input  logic [5:0] A,
    input  logic [3:0] D,
    input  logic       DONE,
    output logic       GO,
    output logic [3:0] RA,
    output logic [3:0] COL,
    output logic [3:0] DIN,
    output logic       WRITE,
    output logic       MODE_LOW
);

    logic [1:0] reset_pipe;
    logic       hold_clear_n;
    logic       go_clear_n;
    logic       ready;
    logic       start;

    // Delay the clear of address and data
    // RST_N may fall in the middle of a write. GO drops at once, but RA, COL,
    // DIN and WRITE must stay put while the word lines wind down, so they are
    // cleared only from the second flop of this pipe.
    always_ff @(posedge CLK) begin
        reset_pipe <= {reset_pipe[0], RST_N};
    end

    assign hold_clear_n = reset_pipe[1];

    // Accept an access only while ready
    // An edge that comes while GO or DONE is high is ignored whole, so no
    // register reloads under a running access and DONE never ends the next one.
    assign ready = ~GO & ~DONE;
    assign start = EN & RST_N & hold_clear_n & ready;

    // Register address, data and mode
    always_ff @(posedge CLK or negedge hold_clear_n) begin
        if (!hold_clear_n) begin
            RA       <= 4'b0;
            COL      <= 4'b0;
            DIN      <= 4'b0;
            WRITE    <= 1'b0;
            MODE_LOW <= 1'b0;
        end else if (start) begin
            RA       <= A[5:2];
            COL      <= 4'b0001 << A[1:0];
            DIN      <= D;
            WRITE    <= WE;
            MODE_LOW <= MODE;
        end
    end

    // Raise GO, drop it on DONE
    // DONE is the replica timer's asynchronous end of access. It clears GO
    // directly and falls only once the timer is back at rest.
    assign go_clear_n = RST_N & ~DONE;

    always_ff @(posedge CLK or negedge go_clear_n) begin
        if (!go_clear_n)
            GO <= 1'b0;
        else if (start)
            GO <= 1'b1;
    end

endmodule
