// sram64x4 macro model
`timescale 1ns / 1ps

// CORNER is an untyped parameter holding a string, because Icarus 13 cannot
// pass a string-typed parameter on to an instance.
module sram64x4 #(
    parameter      CORNER = "tt",
    parameter real TEMP   = 27.0
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       WE,
    input  logic       MODE,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q,
    input  real        VDD,
    input  real        VDDA
);

`include "launch_table.svh"

    logic       go, write, mode_low, done;
    logic [3:0] ra, col, din;
    logic       go_core, write_core, mode_low_core;
    logic [3:0] ra_core, col_core, din_core;

    sram_sequencer sequencer (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .WE(WE),
        .MODE(MODE),
        .A(A),
        .D(D),
        .DONE(done),
        .GO(go),
        .RA(ra),
        .COL(col),
        .DIN(din),
        .WRITE(write),
        .MODE_LOW(mode_low)
    );

    sram_core_model #(
        .CORNER(CORNER),
        .TEMP(TEMP)
    ) core (
        .GO(go_core),
        .RA(ra_core),
        .COL(col_core),
        .DIN(din_core),
        .WRITE(write_core),
        .MODE_LOW(mode_low_core),
        .VDD(VDD),
        .VDDA(VDDA),
        .DONE(done),
        .Q(Q)
    );

    // Process of the corner, for the launch and window tables
    // Icarus 13 cannot take a string as a case expression, so the process
    // becomes an index first.
    localparam int TT = 0, SS = 1, FF = 2, SF = 3, FS = 4;

    function automatic int process_index();
        string process;
        process = CORNER;
        process = process.substr(0, 1);
        if (process == "tt") return TT;
        if (process == "ss") return SS;
        if (process == "ff") return FF;
        if (process == "sf") return SF;
        if (process == "fs") return FS;
        return -1;
    endfunction

    function automatic real launch_ns(input bit low);
        case (process_index())
            TT: return low ? LAUNCH_LOW_TT_NS : LAUNCH_FAST_TT_NS;
            SS: return low ? LAUNCH_LOW_SS_NS : LAUNCH_FAST_SS_NS;
            FF: return low ? LAUNCH_LOW_FF_NS : LAUNCH_FAST_FF_NS;
            SF: return low ? LAUNCH_LOW_SF_NS : LAUNCH_FAST_SF_NS;
            FS: return low ? LAUNCH_LOW_FS_NS : LAUNCH_FAST_FS_NS;
            default: return -1.0;
        endcase
    endfunction

    function automatic real window_before_ns(input bit low);
        case (process_index())
            TT: return low ? WINDOW_LOW_TT_BEFORE_NS : WINDOW_FAST_TT_BEFORE_NS;
            SS: return low ? WINDOW_LOW_SS_BEFORE_NS : WINDOW_FAST_SS_BEFORE_NS;
            FF: return low ? WINDOW_LOW_FF_BEFORE_NS : WINDOW_FAST_FF_BEFORE_NS;
            SF: return low ? WINDOW_LOW_SF_BEFORE_NS : WINDOW_FAST_SF_BEFORE_NS;
            FS: return low ? WINDOW_LOW_FS_BEFORE_NS : WINDOW_FAST_FS_BEFORE_NS;
            default: return 0.0;
        endcase
    endfunction

    function automatic real window_after_ns(input bit low);
        case (process_index())
            TT: return low ? WINDOW_LOW_TT_AFTER_NS : WINDOW_FAST_TT_AFTER_NS;
            SS: return low ? WINDOW_LOW_SS_AFTER_NS : WINDOW_FAST_SS_AFTER_NS;
            FF: return low ? WINDOW_LOW_FF_AFTER_NS : WINDOW_FAST_FF_AFTER_NS;
            SF: return low ? WINDOW_LOW_SF_AFTER_NS : WINDOW_FAST_SF_AFTER_NS;
            FS: return low ? WINDOW_LOW_FS_AFTER_NS : WINDOW_FAST_FS_AFTER_NS;
            default: return 0.0;
        endcase
    endfunction

    function automatic string range_name(input bit low);
        if (low)
            return "low";
        return "fast";
    endfunction

    // Launch every sequencer output into the core
    // The delay is the launch of the corner and of the range that MODE_LOW
    // holds, plus the deck's CLK and GO buffers from the stage table. It is
    // transport, as in the d_cosim wrapper, so all outputs arrive together.
    // An unknown MODE_LOW (power-up) launches as the fast range, as there.
    // The wrapper's floor, which only d_cosim needs, is not applied, so the
    // fast-range launch at tt and ff is shorter here than in the transistor
    // benches.
    bit launch_reported;

    always @(go or ra or col or din or write or mode_low) begin : launch_controls
        bit low;
        real launch, buffers;

        low = mode_low === 1'b1;
        launch = launch_ns(low);
        buffers = core.stage_ns(low, core.BUFFERS);
        if (launch < 0.0 && !launch_reported) begin
            launch_reported = 1'b1;
            $display("sram64x4: corner %0s names no process of the launch table; the launch is taken as 0", CORNER);
        end
        if (launch < 0.0)
            launch = 0.0;
        if (buffers < 0.0)
            buffers = 0.0;
        {go_core, ra_core, col_core, din_core, write_core, mode_low_core}
            <= #(launch + buffers) {go, ra, col, din, write, mode_low};
    end

    // Edges near DONE's fall (design review R18)
    // An edge that would start an access (EN, RST_N and the sequencer's
    // hold_clear_n high) within the window from BEFORE ahead of DONE's fall to
    // AFTER behind it, at the sequencer's DONE pin, is neither surely taken
    // nor surely ignored. The window is that of the range in MODE_LOW, which
    // the ending access set. Each register bit may then load on its own, so:
    //   RA can become any bitwise mix of the old and new row,
    //   COL the old select, the new, both or none,
    //   WRITE can load alone and write the old DIN into the old word,
    //   GO can rise with the old address and data.
    // When either access is a write, every word at a mixed row and the old or
    // new select is made unknown. Without a write only Q is, since no word line
    // can write. Q goes unknown in both cases, and an access that the
    // sequencer does start from an edge after the fall stores and reads
    // unknowns. An edge with EN low starts nothing whatever DONE does, so it
    // is never flagged.
    int  window_flags;
    real edge_ns;
    real done_fall_ns;
    bit  done_fell;
    bit  edge_counts;
    bit  edge_flagged;
    bit  edge_low;
    logic [3:0] old_row, old_select, new_row, new_select;
    logic       old_write, new_write;
    logic       done_before;

    function automatic void flag_edge(input real distance_ns, input string side, input bit started);
        bit stores;
        string spoilt;
        stores = old_write !== 1'b0 || new_write !== 1'b0;
        if (stores)
            spoilt = "Q and every word that a mix of the two addresses reaches are";
        else
            spoilt = "Q is";
        window_flags++;
        edge_flagged = 1'b1;
        $display("sram64x4: %0.3f ns: CLK edge at %0.3f ns is %0.3f ns %0s DONE's fall, inside the %0s range's window (%0.3f ns before, %0.3f ns after); %0s unknown",
                 $realtime, edge_ns, distance_ns, side, range_name(edge_low),
                 window_before_ns(edge_low), window_after_ns(edge_low), spoilt);
        core.poison(old_row, new_row, old_select, new_select, stores, started);
    endfunction

    // Record the edge, and check it against a fall already passed
    always @(posedge CLK) begin
        edge_ns = $realtime;
        edge_low = mode_low === 1'b1;
        edge_counts = EN === 1'b1 && RST_N === 1'b1 && sequencer.hold_clear_n === 1'b1;
        edge_flagged = 1'b0;
        old_row = ra;
        old_select = col;
        old_write = write;
        new_row = A[5:2];
        new_select = 4'b0001 << A[1:0];
        new_write = WE;
        if (edge_counts && done_fell && done === 1'b0 && edge_ns - done_fall_ns <= window_after_ns(edge_low))
            flag_edge(edge_ns - done_fall_ns, "after", sequencer.start === 1'b1);
    end

    // Check the last edge against a fall that has just come
    always @(done) begin
        if (done_before === 1'b1 && done === 1'b0) begin
            done_fall_ns = $realtime;
            done_fell = 1'b1;
            if (edge_counts && !edge_flagged && done_fall_ns - edge_ns <= window_before_ns(edge_low))
                flag_edge(done_fall_ns - edge_ns, "before", 1'b0);
        end
        done_before = done;
    end

endmodule
