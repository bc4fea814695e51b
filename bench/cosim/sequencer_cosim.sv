// Sequencer for d_cosim
`timescale 1ns / 1ps

// Ports are single vectors because d_cosim maps its bridges onto them by bit
// position. In the deck, list pins as CORNER_TT CORNER_SS CORNER_FF CORNER_SF
// CORNER_FS CLK RST_N EN WE MODE A5..A0 D3..D0 DONE and blocks as GO RA3..RA0
// COL3..COL0 DIN3..DIN0 WRITE MODE_LOW.
module sequencer_cosim #(
    // Output delay set on the d_cosim model
    parameter real COSIM_DELAY_NS = 0.3,
    // adc_bridge delay plus half the dac_bridge ramp
    parameter real BRIDGE_NS = 0.015
) (
    input  logic [20:0] pins,
    output logic [14:0] blocks
);

    // Launch of each corner and range, written by make launch
    // An entry is the routed sequencer's CLK pin to GO pin less the two kit
    // buffers that the deck simulates in place of its clock root and GO
    // output buffer, so no buffer is counted twice.
`include "launch_table.svh"

    localparam real FLOOR_NS = COSIM_DELAY_NS + BRIDGE_NS;

    logic       go, write, mode_low;
    logic [3:0] ra, col, din;
    logic [14:0] launched;
    logic [1:0] reported;

    sram_sequencer sequencer (
        .CLK(pins[15]),
        .RST_N(pins[14]),
        .EN(pins[13]),
        .WE(pins[12]),
        .MODE(pins[11]),
        .A(pins[10:5]),
        .D(pins[4:1]),
        .DONE(pins[0]),
        .GO(go),
        .RA(ra),
        .COL(col),
        .DIN(din),
        .WRITE(write),
        .MODE_LOW(mode_low)
    );

    assign launched = {go, ra, col, din, write, mode_low};

    // Stop on a line of its own
    // ngspice ends its progress lines with a carriage return, and the log
    // checks see an error only at the start of a line.
    function automatic void stop(input logic [4:0] corner);
        $display("");
        $fatal(1, "sequencer_cosim: corner bits %b name no corner of the launch table", corner);
    endfunction

    // Look up the launch of the deck's corner
    // The deck sets exactly one corner bit from the kit's MOS model section.
    // A run whose models match no corner stops here rather than borrow
    // another corner's launch.
    function automatic real launch_ns(input logic [4:0] corner, input logic low);
        case (corner)
            5'b10000: launch_ns = low ? LAUNCH_LOW_TT_NS : LAUNCH_FAST_TT_NS;
            5'b01000: launch_ns = low ? LAUNCH_LOW_SS_NS : LAUNCH_FAST_SS_NS;
            5'b00100: launch_ns = low ? LAUNCH_LOW_FF_NS : LAUNCH_FAST_FF_NS;
            5'b00010: launch_ns = low ? LAUNCH_LOW_SF_NS : LAUNCH_FAST_SF_NS;
            5'b00001: launch_ns = low ? LAUNCH_LOW_FS_NS : LAUNCH_FAST_FS_NS;
            default: begin
                stop(corner);
                launch_ns = 0.0;
            end
        endcase
    endfunction

    function automatic string corner_name(input logic [4:0] corner);
        case (corner)
            5'b10000: corner_name = "tt";
            5'b01000: corner_name = "ss";
            5'b00100: corner_name = "ff";
            5'b00010: corner_name = "sf";
            default:  corner_name = "fs";
        endcase
    endfunction

    function automatic string range_name(input logic low);
        if (low)
            range_name = "low";
        else
            range_name = "fast";
    endfunction

    // Check the corner as soon as the deck drives it
    always @(pins[20:16])
        if (!$onehot(pins[20:16]))
            stop(pins[20:16]);

    // Delay every output change by the launch of its corner and range
    // d_cosim adds its own delay after this one, and the bridges another
    // BRIDGE_NS. Keep COSIM_DELAY_NS no shorter than the bench's TMAX: a
    // shorter one makes d_cosim cut steps, and a step that is then cut again
    // sends Icarus back in time, which ngspice reports as an error. A table
    // launch below FLOOR_NS is therefore applied as FLOOR_NS, and the run
    // prints both. The delay is transport, so a short GO pulse is passed on
    // rather than swallowed.
    initial begin
        blocks = '0;
        reported = '0;
    end

    always @(launched) begin
        logic low;
        real launch, applied;

        low = mode_low === 1'b1;
        launch = launch_ns(pins[20:16], low);
        applied = launch < FLOOR_NS ? FLOOR_NS : launch;
        if (!reported[low]) begin
            reported[low] = 1'b1;
            $display("sequencer_cosim: corner %s, %s range, launch %.3f ns, applied %.3f ns",
                     corner_name(pins[20:16]), range_name(low), launch, applied);
        end
        blocks <= #(applied - FLOOR_NS) launched;
    end

endmodule
