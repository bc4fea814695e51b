// Sequencer for d_cosim
`timescale 1ns / 1ps

// Ports are single vectors because d_cosim maps its bridges onto them by bit
// position. In the deck, list pins as CLK RST_N EN WE MODE A5..A0 D3..D0 DONE
// and blocks as GO RA3..RA0 COL3..COL0 DIN3..DIN0 WRITE MODE_LOW.
module sequencer_cosim #(
    // Kit sg13g2_dfrbp_1 CLK to Q plus sg13g2_buf_1, slow Liberty at 1.08 V
    parameter real FAST_LAUNCH_NS = 0.491,
    // Same path in ngspice from the kit netlists, ss, 0.85 V, 0 C
    parameter real LOW_LAUNCH_NS = 1.083,
    // Output delay set on the d_cosim model, counted as part of the launch
    parameter real COSIM_DELAY_NS = 0.3
) (
    input  logic [15:0] pins,
    output logic [14:0] blocks
);

    logic       go, write, mode_low;
    logic [3:0] ra, col, din;
    logic [14:0] launched;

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

    // Delay every output change by the launch of its range
    // d_cosim adds its own delay after this one. Keep it at COSIM_DELAY_NS and
    // no shorter than the bench's TMAX: a shorter one makes d_cosim cut steps,
    // and a step that is then cut again sends Icarus back in time, which
    // ngspice reports as an error. The delay is transport, so a short GO pulse
    // is passed on rather than swallowed.
    initial begin
        blocks = '0;
        if (FAST_LAUNCH_NS < COSIM_DELAY_NS || LOW_LAUNCH_NS < COSIM_DELAY_NS)
            $fatal(1, "sequencer_cosim: launch shorter than the d_cosim delay");
    end

    always @(launched) begin
        if (mode_low)
            blocks <= #(LOW_LAUNCH_NS - COSIM_DELAY_NS) launched;
        else
            blocks <= #(FAST_LAUNCH_NS - COSIM_DELAY_NS) launched;
    end

endmodule
