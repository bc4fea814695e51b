// sram64x4 core model
`timescale 1ns / 1ps

// CORNER is an untyped parameter holding a string, because Icarus 13 cannot
// pass a string-typed parameter on to an instance.
module sram_core_model #(
    parameter      CORNER = "tt",
    parameter real TEMP   = 27.0
) (
    input  logic       GO,
    input  logic [3:0] RA,
    input  logic [3:0] COL,
    input  logic [3:0] DIN,
    input  logic       WRITE,
    input  logic       MODE_LOW,
    input  real        VDD,
    input  real        VDDA,
    output logic       DONE,
    output logic [3:0] Q
);

    // Stage order of the timing table
    localparam int BUFFERS    = 0;
    localparam int DECODER    = 1;
    localparam int WRITE_LEAD = 2;
    localparam int REPLICA    = 3;
    localparam int SENSE      = 4;
    localparam int OUTPUT     = 5;
    localparam int DONE_RISE  = 6;
    localparam int REST       = 7;
    localparam int STAGES     = 8;
    localparam int ENTRIES    = 64;

    // Supply limits of the two ranges
    localparam real FAST_MIN_V  = 1.08;
    localparam real FAST_MAX_V  = 1.32;
    localparam real LOW_MIN_V   = 0.85;
    localparam real LOW_MAX_V   = 0.95;
    localparam real VDDA_TOL_V  = 0.005;

    // Causes of an unknown result, each printed once
    localparam int CAUSE_MODE       = 0;
    localparam int CAUSE_FAST_VDD   = 1;
    localparam int CAUSE_LOW_VDD    = 2;
    localparam int CAUSE_VDDA       = 3;
    localparam int CAUSE_FAST_TABLE = 4;
    localparam int CAUSE_LOW_TABLE  = 5;
    localparam int CAUSES           = 6;

    // Words of the array
    // word[{row, select}] holds the word at RA = row and COL bit select.
    // Its bit b sits in physical column 4b + select, so the four bits of a
    // word are four columns apart (load_cell maps a physical cell to it).
    logic [3:0] word [0:63];

    // Stage table, filled from sram_timing_table.svh on first use
    string entry_corner [0:ENTRIES-1];
    int    entry_range  [0:ENTRIES-1];
    real   entry_temp   [0:ENTRIES-1];
    real   entry_delay  [0:ENTRIES*STAGES-1];
    int    entries;
    bit    table_loaded;

    // Diagnostics
    int flags;
    bit [CAUSES-1:0] reported;
    int serial;
    int cut;
    bit suspect_pending;

    // Load the generated table
    function automatic void add_stages(input string corner, input int range, input real temp,
                                       input real buffers, input real decoder, input real write_lead,
                                       input real replica, input real sense, input real out_delay,
                                       input real done_rise, input real rest);
        if (entries == ENTRIES)
            $fatal(1, "sram_core_model: the timing table has more than %0d entries", ENTRIES);
        entry_corner[entries] = corner;
        entry_range[entries] = range;
        entry_temp[entries] = temp;
        entry_delay[entries*STAGES + BUFFERS] = buffers;
        entry_delay[entries*STAGES + DECODER] = decoder;
        entry_delay[entries*STAGES + WRITE_LEAD] = write_lead;
        entry_delay[entries*STAGES + REPLICA] = replica;
        entry_delay[entries*STAGES + SENSE] = sense;
        entry_delay[entries*STAGES + OUTPUT] = out_delay;
        entry_delay[entries*STAGES + DONE_RISE] = done_rise;
        entry_delay[entries*STAGES + REST] = rest;
        entries++;
    endfunction

`define SRAM_STAGES(corner, range, temp, buffers, decoder, write_lead, replica, sense, out_delay, done_rise, rest) \
    add_stages(corner, range, temp, buffers, decoder, write_lead, replica, sense, out_delay, done_rise, rest);

    function automatic void load_table();
`include "sram_timing_table.svh"
        table_loaded = 1'b1;
    endfunction

`undef SRAM_STAGES

    // Look up one stage at CORNER and TEMP
    // An exact temperature entry is taken as it is, otherwise the two nearest
    // entries of the corner and range are interpolated linearly. A negative
    // result means that no entry covers TEMP.
    function automatic real stage_ns(input bit low, input int stage);
        int below, above;
        string corner;
        corner = CORNER;
        below = -1;
        above = -1;
        if (!table_loaded)
            load_table();
        for (int i = 0; i < entries; i++) begin
            if (entry_corner[i] != corner || entry_range[i] != int'(low))
                continue;
            if (entry_temp[i] == TEMP)
                return entry_delay[i*STAGES + stage];
            if (entry_temp[i] < TEMP && (below < 0 || entry_temp[i] > entry_temp[below]))
                below = i;
            if (entry_temp[i] > TEMP && (above < 0 || entry_temp[i] < entry_temp[above]))
                above = i;
        end
        if (below < 0 || above < 0)
            return -1.0;
        return entry_delay[below*STAGES + stage]
               + (entry_delay[above*STAGES + stage] - entry_delay[below*STAGES + stage])
                 * (TEMP - entry_temp[below]) / (entry_temp[above] - entry_temp[below]);
    endfunction

    function automatic string range_name(input bit low);
        if (low)
            return "low";
        return "fast";
    endfunction

    // Report a cause once, count every access it spoils
    function automatic void flag(input int cause, input string why);
        flags++;
        if (!reported[cause]) begin
            reported[cause] = 1'b1;
            $display("sram_core_model: %0.3f ns: %s; Q is unknown", $realtime, why);
        end
    endfunction

    // Check that the table covers the range
    function automatic bit table_ok(input bit low);
        if (stage_ns(low, BUFFERS) >= 0.0)
            return 1'b1;
        flag(low ? CAUSE_LOW_TABLE : CAUSE_FAST_TABLE,
             $sformatf("the timing table has no %0s-range entry for corner %0s at %.1f C",
                       range_name(low), CORNER, TEMP));
        return 1'b0;
    endfunction

    // Check the supplies against the range of MODE_LOW
    function automatic bit supply_ok(input logic low);
        real lowest, highest;
        if ($isunknown(low)) begin
            flag(CAUSE_MODE, "MODE_LOW is unknown at GO");
            return 1'b0;
        end
        lowest = low ? LOW_MIN_V : FAST_MIN_V;
        highest = low ? LOW_MAX_V : FAST_MAX_V;
        if (VDD < lowest || VDD > highest) begin
            flag(low ? CAUSE_LOW_VDD : CAUSE_FAST_VDD,
                 $sformatf("VDD = %.3f V lies outside the %0s range (%.2f to %.2f V)",
                           VDD, range_name(low), lowest, highest));
            return 1'b0;
        end
        if (VDDA > VDD + VDDA_TOL_V || VDDA < VDD - VDDA_TOL_V) begin
            flag(CAUSE_VDDA, $sformatf("VDDA = %.3f V differs from VDD = %.3f V by more than %.0f mV",
                                       VDDA, VDD, VDDA_TOL_V * 1e3));
            return 1'b0;
        end
        return 1'b1;
    endfunction

    // Rows that a word line can open
    // A bit of the row that differs between a and b, or is unknown in either,
    // can take either value.
    // Declare nothing inside the loop: Icarus 13 crashes on a variable
    // declared in a loop body of an automatic function.
    function automatic bit row_reachable(input int row, input logic [3:0] a, input logic [3:0] b);
        logic [3:0] candidate;
        candidate = row[3:0];
        for (int i = 0; i < 4; i++)
            if (!(candidate[i] === a[i] || candidate[i] === b[i] || $isunknown(a[i]) || $isunknown(b[i])))
                return 1'b0;
        return 1'b1;
    endfunction

    // Store a word, or unknowns where the address is not one word
    function automatic void store(input logic [3:0] row, input logic [3:0] select, input logic [3:0] value);
        for (int r = 0; r < 16; r++)
            if (row_reachable(r, row, row))
                for (int c = 0; c < 4; c++)
                    if (select[c] !== 1'b0)
                        word[r*4 + c] = ($isunknown(row) || $isunknown(select[c])) ? 4'bx : value;
    endfunction

    // Fetch a word; an address that is not one known word reads unknown
    function automatic logic [3:0] fetch(input logic [3:0] row, input logic [3:0] select);
        if ($isunknown(row) || $isunknown(select) || !$onehot(select))
            return 4'bx;
        for (int c = 0; c < 4; c++)
            if (select[c])
                return word[row*4 + c];
        return 4'bx;
    endfunction

    // Bench access to single cells by physical column
    task automatic load_cell(input int row, input int column, input logic value);
        word[row*4 + column % 4][column / 4] = value;
    endtask

    task automatic preset_q(input logic [3:0] value);
        Q = value;
    endtask

    // Clock edge inside DONE's fall window (called by the top)
    // Q goes unknown at once, and with a write on either side every word that
    // a bitwise mix of the two rows and either column select can reach. An
    // access that the sequencer did start from that edge is spoilt as well.
    function automatic void poison(input logic [3:0] old_row, input logic [3:0] new_row,
                                   input logic [3:0] old_select, input logic [3:0] new_select,
                                   input bit stores, input bit started);
        Q = 4'bx;
        suspect_pending = started;
        if (stores)
            for (int r = 0; r < 16; r++)
                if (row_reachable(r, old_row, new_row))
                    for (int c = 0; c < 4; c++)
                        if (old_select[c] !== 1'b0 || new_select[c] !== 1'b0)
                            word[r*4 + c] = 4'bx;
    endfunction

    // Run one access from GO's rise
    // Each stage waits its own delay from the stage before. A fall of GO
    // (only a reset drops GO early) cuts every stage that has not started,
    // so a write stores only once its word line has risen, and Q changes
    // only once SAE has fired.
    always @(posedge GO) begin : access
        int id;
        bit low, valid, spoilt;
        real delay [0:STAGES-1];
        logic is_write;
        logic [3:0] row, select, data, result;

        serial++;
        id = serial;
        spoilt = suspect_pending;
        suspect_pending = 1'b0;
        low = MODE_LOW === 1'b1;
        valid = supply_ok(MODE_LOW);
        for (int s = 0; s < STAGES; s++)
            delay[s] = stage_ns(low, s);

        if ($isunknown(MODE_LOW) || !table_ok(low)) begin
            // No delays to run on
            valid = 1'b0;
            Q = 4'bx;
            DONE = 1'bx;
        end else begin
            // Word line: decoder, and the write's lead
            #(delay[DECODER]);
            row = RA;
            select = COL;
            data = DIN;
            is_write = WRITE;
            if (is_write === 1'b1)
                #(delay[WRITE_LEAD]);
            if (cut != id) begin
                if (is_write === 1'b1)
                    store(row, select, (valid && !spoilt) ? data : 4'bx);
                else if (is_write !== 1'b0)
                    store(row, select, 4'bx);
                result = (is_write === 1'b0 && valid && !spoilt) ? fetch(row, select) : 4'bx;

                // STOP from the replica, then SAE and DONE
                #(delay[REPLICA]);
                if (cut != id) begin
                    fork
                        begin
                            #(delay[SENSE]);
                            if (cut != id && (is_write !== 1'b1 || !valid))
                                Q <= #(delay[OUTPUT]) result;
                        end
                        begin
                            #(delay[DONE_RISE]);
                            if (cut != id)
                                DONE = 1'b1;
                        end
                    join
                end
            end
        end
    end

    // Return DONE once the timer is at rest
    // Until MODE_LOW is known (power-up), the longer rest of the ranges that
    // the table covers is taken.
    always @(negedge GO) begin : rest
        real rest_ns;
        cut = serial;
        if (MODE_LOW === 1'b1 || MODE_LOW === 1'b0) begin
            rest_ns = table_ok(MODE_LOW) ? stage_ns(MODE_LOW, REST) : -1.0;
        end else begin
            rest_ns = stage_ns(1'b1, REST) > stage_ns(1'b0, REST) ? stage_ns(1'b1, REST) : stage_ns(1'b0, REST);
            if (rest_ns < 0.0)
                void'(table_ok(1'b0));
        end
        if (rest_ns < 0.0) begin
            Q = 4'bx;
            DONE = 1'bx;
        end else begin
            DONE <= #(rest_ns) 1'b0;
        end
    end

endmodule
